Stated crystal and pin load
===========================

Every testbench loads the same two files, ``models/crystal.spice`` and ``models/pin_load.spice``, through ``spice.include`` of the sign-off configuration.

Crystal
-------

The crystal is the Van Dyke equivalent circuit described in "Quartz MEMS Oscillators for High-Performance Navigation and Wireless Communications Systems" (Section 2): a motional arm of L1, C1 and R1 in parallel with the static capacitance C0.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Note
   * - fs
     - 32,768.0 Hz
     - exact, because L1 is computed from C1
   * - C1
     - 3.5 fF
     - ``xtal_c1``, or ``c1`` on one instance
   * - L1
     - 1/((2π·fs)²·C1), about 6,740 H
     -
   * - R1
     - ``xtal_esr``
     - 50 kΩ at typical and fast_hot, 70 kΩ at slow_cold, set by the corner
   * - C0
     - 1.3 pF
     - ``xtal_c0``, or ``c0`` on one instance

These are the values listed for common 32.768 kHz tuning-fork crystals in a small package (R1 up to 70 kΩ, C0 of 1.1 pF to 1.35 pF, C1 near 3.5 fF). The measured chip of "Quartz Resonator Based, 0.12 μW, 32768 Hz Oscillator with ±100 ppm Frequency Accuracy" (Section 3) used discrete tuning-fork crystals of the same class. The file defines no default for ``xtal_esr``, so a testbench that forgets the parameter fails.

To simulate a crystal of your own, set ``xtal_c1``, ``xtal_c0`` and ``xtal_esr`` after the file is included, for example ``benches/run_deck.sh loop typical 0.9 xtal_c0=1.1p``. L1 is computed from C1, so fs stays at 32,768.0 Hz. ngspice keeps the last ``.param`` of a name, which is why a value set ahead of the include would be lost.

The subcircuit ``crystal_static`` holds C0 alone. It replaces a crystal where a testbench measures the circuit at the motional arm's ports.

Pin load
--------

``pin_load`` is placed on each of the four crystal pins, to VDD and VSS of the oscillator. Its ports are ``pin``, ``vdd`` and ``vss``.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - ESD diode to VSS
     - two n+ to p-well antenna diodes of 27.78 um by 1.26 um, as in the kit's sg13g2_DCNDiode cell
   * - ESD diode to VDD
     - two p+ to n-well antenna diodes of 27.78 um by 1.26 um, as in the kit's sg13g2_DCPDiode cell
   * - bond pad
     - 50 fF
   * - package lead, bond wire and board trace
     - ``cboard``, from the parameter ``board``, 1.0 pF unless set

The board capacitance of a user's board lies between 0.5 pF and 2.0 pF per pin. Every testbench takes it from ``board`` (``board=2p`` to ``benches/run_deck.sh``), and one instance can be given its own with ``cboard``, for example ``Xload_xin1 xin1 vdd 0 pin_load cboard=2.0p``.

The capacitance below was measured at 32,768 Hz with the pin biased at half the supply, by AC analysis of ``pin_load`` alone at the default board capacitance. The leakage is the DC current into the pin at the same bias. The table is the output of ``benches/pin_load_table.sh``.

.. list-table::
   :header-rows: 1

   * - Diodes
     - Temperature
     - VDD
     - Capacitance
     - Leakage
   * - tt
     - 27 C
     - 0.75 V
     - 1.164 pF
     - 0.094 nA
   * - tt
     - 27 C
     - 0.9 V
     - 1.161 pF
     - 0.099 nA
   * - tt
     - 27 C
     - 1.0 V
     - 1.160 pF
     - 0.103 nA
   * - ss
     - -40 C
     - 0.75 V
     - 1.158 pF
     - 0.007 nA
   * - ff
     - 85 C
     - 1.0 V
     - 1.164 pF
     - 0.448 nA

The diodes add about 0.11 pF to the 1.05 pF of pad and board, so the load changes by less than 0.5 % over the corners. As a check by hand at tt and 0.9 V, the kit's junction parameters give 58.5 fF for the two n-diodes (area and perimeter at 0.45 V reverse bias) and 53.2 fF for the two p-diodes, so 1.162 pF in all against 1.161 pF simulated.

The diodes use junction models of the project instead of the kit's ``dantenna`` and ``dpantenna``. Each diode is built as in the kit, from an area, a perimeter and a corner junction, and every model value is copied from the kit's cards except the transit time, which is left out. The kit's cards carry a transit time of 0.7 us, at which ngspice stops a large-swing transient with "timestep too small" at an n diode when the pin dips below VSS. The transients from rest lost 5 to 7 of their 24 runs this way with the kit's cards.

Without the transit time, 4 of the 24 transients from rest still stop with "timestep too small" at an n diode, all of them at slow_cold. Note that ngspice computes the reverse current of the n diodes in two pieces that do not meet. Up to about 3·n·Vt of reverse bias (61 mV at -40 C, 79 mV at 27 C) the junction carries almost nothing, and beyond it the whole soft-breakdown leakage of the kit's cards flows at once, 2.5 pA per diode at -40 C and 37 pA at 27 C. The kit's cells have the same step.

The capacitance and leakage of the project's diodes match the kit cells within 1 % at typical and fast_hot. The test ``test_pin_load`` checks the n and p pairs separately, for the capacitance at 0 V, 0.5 V and 1.0 V of reverse bias and for the leakage at 1.0 V. The largest difference is 0.54 % less capacitance for the n pair at 1.0 V and fast_hot. It is the kit's transit time acting on the small reverse conductance of the n diode.

The kit's diode corners dio_tt, dio_ss and dio_ff include the same junction cards and differ only in the parameters of the Schottky diode, so the one set of project models holds at every corner. The diodes change with temperature only.

The diode cells are not instantiated by name, because sign-off takes every name that begins with ``sg13g2_`` for a standard cell. Their content is repeated inside ``pin_load`` instead.
