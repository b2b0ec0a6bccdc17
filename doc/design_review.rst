Design review
=============

The architecture of xtal32k was taken apart before any design work, by working concrete cases through it at the worst corner with real loads and parasitics. The faults that could be shown are listed below with their failing case. A fix is placed in the architecture for every one of them, and no limit of the specification was eased. Where the part that carries the fix is not built yet, the last column names the row of ``signoff/pending`` that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A charged crystal that rings down with the loop dead stays within 0.5 % of fs and loses only 1.1 % of its amplitude in 100 cycles, so a steady bench that only reads frequency, duty and current passes a dead loop. A 24 kHz relaxation mode also has motional zero crossings near fs.
     - high
     - The steady bench prints ``mode_ok = 1`` and its figures only when the CLK period count equals the motional count, the frequency is within 2,000 ppm of fs, and the envelope changes by less than a fifth of a free ring-down.
     - The steady bench and row ``steady_mode``. Its tests give ``mode_ok = 0`` for the cell with EN low, for a CLK that follows a free ring-down of the crystal and for a 24 kHz clock beside a crystal at fs (``tests/test_steady.py``).
   * - 2
     - From rest the RC mode wins. In every linear case that meets the loop gain row a non-crystal root grows with a time constant of 21 us or less, against 17 ms or more for the crystal root, and the bare loop stayed in a 24 kHz mode for 6 ms.
     - high
     - A takeover bench starts from the running RC mode with the crystals at 10 % amplitude and requires a growing crystal envelope. A start-up from rest runs in ``make characterise``.
     - The modes bench and row ``rc_modes_decay`` show whether an RC root grows in run mode, and the rcmode bench shows the mode from EN rising. Its growth rate is held to the modes bench within 25 % at typical and 1.0 V by ``tests/test_rcmode.py``. Pending: ``todo:bench:takeover``, ``todo:run:startup_from_rest``.
   * - 3
     - Loop gain read as a magnitude passes a loop whose crystal roots decay. A linear model with gm = 1 uS gives T(fs) = 4.95 at -134 degrees.
     - high
     - ``gain_fs`` is the in-phase part, the magnitude times the cosine of the phase, read exactly at fs. The growth bench fails all its figures when the run-mode crystal root decays.
     - The loop bench, and tests of the in-phase computation at plus and minus 134 degrees in ``tests/test_benches.py``. Pending: ``todo:bench:growth``.
   * - 4
     - The one-port formula 2·L1/(Rneg - R1) read at fs ignores the second crystal. For matched crystals the true time constant is (√G + 1) times larger, and in the Pierce regime the formula gives a negative time constant for a mode that grows.
     - high
     - The time constant is measured from an envelope fit of a seeded transient and predicted from the crystal-mode root of the two-port arm impedance matrix.
     - The roots bench, a test of its root finder against the eigenvalues of a linear two-crystal model at two gains in ``tests/test_benches.py``, and the ``growth_crosscheck`` row. Pending: ``todo:bench:crosscheck``.
   * - 5
     - The pi-network of C0 and the pin loads bounds the negative resistance, so the time constant cannot fall below about 12 ms to 34 ms. A plain core sized for loop gain at slow_cold sits at that floor at fast_hot, and the boost ratio is 0.92 or worse.
     - high
     - Run-mode transconductance is budgeted against the boost row first and held just above the start threshold at every corner. The study reports the floor and the transconductance window per corner.
     - ``boost_growth`` row and the study. Pending: ``xtal32k:spec:boost_growth``.
   * - 6
     - The nfet_widened fault may not break the current row. In a starved core the tail sets the current, and in a plain core the current rises about 3.2 times, which may still pass.
     - high
     - The patch widens the nFET that sets one core inverter's run current, and its effect is calculated by hand at fast_hot and 1.0 V. An honest design that is not caught keeps the fault as a listed miss with its pending row. The nominal current is never moved toward the limit.
     - The ``nfet_widened`` fault. Pending: ``todo:fault:nfet_widened``.
   * - 7
     - Adding the operating-point current to C·V²·f gives a ratio near 0.3 against the simulated current, because an oscillating inverter conducts only near its crossings, and the 108 nA in the feedback resistors is missed.
     - high
     - The estimate adds the switched charge of extracted and stated capacitance, the DC transfer current averaged over the simulated input waveform, the feedback-resistor currents and the static branches.
     - A test of the estimator on one inverter driven by a sine, and the ``current_crosscheck`` row. Pending: ``todo:bench:crosscheck``.
   * - 8
     - Releasing BOOST after a count of CLK edges counts the RC mode, which passes 1,024 edges in about 43 ms while the crystal mode needs over a second.
     - medium
     - BOOST is held for the datasheet's boost hold time, or CLK is qualified by its period. The enable bench reports settling only with the mode check passed.
     - Pending: ``todo:bench:enable``, ``todo:view:datasheet``.
   * - 9
     - A current-starved core with its tail in saturation degenerates the inverter to gm/(1 + gm·r_tail), and the loop gain at fast_hot falls to about 0.02.
     - medium
     - The current row is judged on the steady average, and run-mode bias must not degenerate the core.
     - Loop bench at fast_hot, steady bench, and the study. Pending: ``xtal32k:spec:loop_gain``.
   * - 10
     - The CI budget counted 6 of 16 steady runs and assumed the speed of the extracted netlist. On an RC netlist with many rhigh legs a resistor, CI reaches about 69 minutes on two cores.
     - medium
     - Every run is counted, and the speed of the extracted netlist is measured as soon as the layout exists. Merged rhigh legs are given to sign-off if needed.
     - CI time of the first whole run on the extracted netlist. Pending: ``todo:cell:xtal32k``. With the extracted resistor cells in the core, a modes run takes about ten times as long as on the schematic and a steady run about fifty times (the xtal32k study, section "The resistor cells"), so the merged legs will be needed.
   * - 11
     - The kit's ESD diode cards stall ngspice in a large-swing transient when a pin dips 20 mV to 40 mV below VSS, through their 0.7 us transit time.
     - high
     - pin_load may use a diode model of the project with the kit's junction values and no transit time, held to the kit cells' capacitance and leakage within 1 %.
     - ``models/pin_load.spice`` with the project's junction models, held to the kit cells within 1 % in capacitance and leakage at typical and fast_hot by ``tests/test_pin_load.py``. The steady bench ran at every corner without a stall, but 4 of the 24 transients from rest of the study still stop in an n diode at slow_cold (see the stated models), so the case is partly open.
   * - 12
     - A deck line that names a kit cell starting with sg13g2\_ fails in sign-off, because the name is taken for a standard cell.
     - medium
     - Testbenches place the project's pin_load only, and no deck includes the kit's I/O SPICE. ``pin_load`` repeats the content of the two diode cells instead of naming them.
     - ``models/pin_load.spice``, a test that fails when a testbench or model file names a cell beginning with sg13g2\_, and a test in ``tests/test_pin_load.py`` that searches every built bench netlist for sg13g2\_.
   * - 13
     - CLK taken from xin1 through a matching inverter misses the duty row. At large swing xin1 sat 69 mV above the trip point in a plain core and up to 168 mV in a starved core, against about 37 mV allowed.
     - high
     - CLK compares xin1 with xin2, or AC-couples xin1 into a self-biased first stage, with the same load on xin2.
     - ``duty_cycle`` row. Pending: ``xtal32k:spec:duty_cycle``.
   * - 14
     - ``.ic`` or ``uic`` on the motional nodes wrecks the operating point, and with uic every on-chip node of an RC netlist starts at 0 V.
     - medium
     - A step source in series with each C1 holds V0 for the operating point and 0 from t = 0+.
     - ``crystal_seeded`` in ``models/crystal.spice``, used by the steady bench, and the test that no bench deck holds ``.ic`` or ``uic``. Pending for the growth bench: ``todo:bench:growth``.
   * - 15
     - The bias mirror of the boost leg has no reference, so the boost current has nothing to mirror.
     - medium
     - A reference branch is placed inside bias_mirror, and its start-up is shown by the enable bench.
     - Pending: ``todo:cell:bias_mirror``, ``todo:bench:enable``.
   * - 16
     - Magic writes rppd and rhigh on the same layers, so a GDS step that adds EXTBlock and nSD cannot tell them apart.
     - low
     - The step takes each resistor's type from the layout script and sizes the layers as the kit's PCell does.
     - ``scripts/resistor_layers.py`` takes each resistor cell's type from the list that ``xtal::write_gds`` writes, not from the GDS, and adds EXTBlock to both types and nSD to rhigh. ``tests/test_resistor_cells.py`` builds one GDS with a cell of each type and finds nSD only in the rhigh one, and fails a resistor body in a cell that the list does not name. The cells rhigh_serpentine (rhigh), load_in and load_out (rppd) pass the kit's DRC and LVS in ``signoff run``, which extracts rhigh and rppd devices from them.

Cases found after the review
----------------------------

Three more cases were found later by reading the architecture and the specification. Each was run where a part existed to run it on, and each is kept as a row of the project's own sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - No locked row requires the crystal mode to start from rest. A design that stays in its 24 kHz RC mode at slow_cold, with a negative growth rate on the takeover bench, still passes every row, because the steady benches start with charged crystals and the loop rows are AC.
     - high
     - The project row ``takeover`` requires a positive ``crystal_sigma_per_s`` with BOOST high at every corner and both supplies. No release is cut until the start-up from rest reaches the crystal mode and keeps it after BOOST falls.
     - Row ``takeover``. Pending: ``xtal32k:spec:takeover``, ``todo:bench:takeover``, ``todo:run:startup_from_rest``.
   * - 18
     - The boost_growth row has only a maximum, so a boost mode that decays gives a negative ratio and passes, and so does the start-up estimate. The negative resistance of the pi-network falls again at high transconductance, so a strong boost can stop the growth.
     - high
     - The project row ``boost_mode_growth`` requires a growing crystal root in boost mode from the roots bench. The growth bench must fail and print no figure unless the fitted growth rate is positive in both modes. The case holds for the present schematic, whose boost-mode root decays at slow_cold and 0.75 V.
     - Row ``boost_mode_growth``. Pending: ``xtal32k:spec:boost_mode_growth``, ``todo:bench:growth``.
   * - 19
     - With equal halves the loop has two crystal modes, the antiphase one near fs and an in-phase one several hundred ppm above it, and the loop gain cannot tell them apart. A steady bench charged in antiphase can pass while the in-phase mode is the one that grows from small signals.
     - high
     - The project row ``crystal_mode_antiphase`` requires the fastest-growing root of the roots bench to be the antiphase mode. The growth and takeover benches must seed one crystal only and fail unless the fastest-growing mode has the phase of the mode that steady measures. The case holds for the present schematic, whose fastest root is the in-phase mode at about +1,170 ppm.
     - Row ``crystal_mode_antiphase``. Pending: ``xtal32k:spec:crystal_mode_antiphase``, ``todo:bench:growth``, ``todo:bench:takeover``.

Review of the changed core and boost
------------------------------------

The study changed the architecture in three places: the run-mode bias became a shared pFET tail fed from a constant-gm reference, a differential rhigh load between xout1 and xout2 was added, and BOOST was made to switch in more differential load instead of adding current. The change was reviewed in the same way as the architecture, by working concrete cases with the kit's models at the worst corners. The review found the six faults below. The figures come from the review's own transients and operating points on the schematic as it was then, and the first one is repeated on the present schematic by ``python3 benches/study/rest.py`` (see the study).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The loop does not run in the crystal mode at typical or slow_cold. From rest it settles into an antiphase relaxation mode at 22.3 kHz (typical, 1.0 V) and 10.9 kHz (slow_cold, 0.75 V). With each C1 charged to 40 V (about 70 % of the steady amplitude) the 32,768 Hz part of the motional current still dies out, from 23.8 nA to 9.7 nA in 3.75 ms at typical 1.0 V, and the relaxation mode stays. Only fast_hot holds the crystal mode. The roots bench cannot see this mode, because it sweeps only ±5,000 ppm around fs.
     - high
     - None yet. The relaxation frequency follows the feedback resistor (about 58 kHz at 4 MΩ, 22 kHz at 16 MΩ), and no variant of the feedback resistor or the differential load tried so far makes the crystal mode win at every corner. The design must make the crystal root the only growing one, or show that the crystal mode takes over.
     - Still open. Row ``takeover`` and ``python3 benches/study/rest.py``. Pending: ``xtal32k:spec:takeover``, ``todo:bench:takeover``, ``todo:run:startup_from_rest``.
   * - 21
     - The nfet_widened fault cannot fail the current row. The tail sets the whole core current, so a core nFET widened from 1/1 um to 10/1 um moves the operating-point current at fast_hot 1.0 V from 770 nA to 751 nA, and a seeded crystal-mode run draws 898 nA against the 1.5 uA limit.
     - high
     - None in the design, because a design is never made weaker so that a fault is caught. The fault is planted with the layout and kept as a listed miss with its pending row if it is not caught.
     - Pending: ``todo:fault:nfet_widened``.
   * - 22
     - BOOST no longer raises the inverter current as the customer's request words it, and the bias mirror no longer feeds a boost leg. Run and boost draw the same current at every point.
     - medium
     - The deviation is written in the README and the study with its reason: a current boost lengthens the growth time constant (ratio 1.07 or more) once the loop gain at fs passes 3, while the switched load gives a predicted ratio of 0.22 to 0.33. bias_mirror holds the constant-gm reference and the tail mirror. The datasheet must state the deviation, and the customer must agree to it before a release.
     - Superseded: BOOST raises the core current again through a boost leg of the tail mirror, with the input load opened and an output load added (the study, section "The boost"). Pending: ``todo:view:datasheet``, ``todo:cell:bias_mirror``.
   * - 23
     - The tail mirror MPT and the comparator tail MPCT leave saturation at slow_cold 0.75 V, with 67 mV of source-drain voltage against 86 mV needed, so the run current is 20 % below the mirror ratio there and moves 12 % with the supply.
     - low
     - The reference and tail pFETs were made four times wider at the same length, and MPT is drawn in four fingers. MPT now has 61 mV against 81 mV and gives 11 % below the ratio. No row fails, and the loop gain at slow_cold 0.75 V is 13.2.
     - The current sweep of the former study runner, since removed with the former designs, and the loop bench at slow_cold. Partly open.
   * - 24
     - The start-up pull-up MST1 never turns off. It drew 27 nA at slow_cold 0.75 V and 86 nA to 92 nA at 1.0 V, up to a fifth of the cell's current, and at fast_hot MST3 leaks 3 nA into the reference, about 6 % of its current.
     - low
     - MST1 is now three long pFETs in series, which draw 9 nA to 31 nA. The leak of MST3 is left, because the constant-gm current moves far more with the rhigh corner.
     - Operating point of the review's script. Partly open.
   * - 25
     - The comparator output rests at 0.06 V, far from the trip point of the first buffer inverter, which gives about 20 mV of offset. At fast_hot 1.0 V with 0.03 V peak at the inputs, the duty is 39.7 % and the buffer draws 363 nA. At the 0.47 V peak-to-peak of a seeded crystal-mode run the duty is 48.8 %.
     - low
     - The first buffer inverter was made four times longer to limit its crowbar current. The offset is left to the steady bench, which judges duty at the real amplitude.
     - Row ``duty_cycle``. Pending: ``xtal32k:spec:duty_cycle``, ``todo:bench:steady``.

The same review found sound: the loop gain at fs, the lead of the antiphase mode over the decaying in-phase mode and the growth of the boost root at every corner and supply, also with opposite offsets of 3 and 6 sigma on the two core nFETs; the start of the reference from EN rising and from supply ramps of 1 us and 200 us at every point but one (the 200 us ramp at fast_hot 0.75 V, which stalled in the kit's diode cards); the boost switch, which conducts 9.4 uS at slow_cold 0.75 V and leaks 3 nS when off at fast_hot; and the EN-low state, with the outputs and CLK within 10 uV of VSS and 38 nA of supply current.

Later reviews of the architecture
---------------------------------

The architecture was reviewed twice more, after the section on the modes of the loop and the boost by current were added, and after the move to a core with resistive nodes. Their findings are listed below with the number that each has in the architecture's review, because later issues and pending rows cite them by that number. They concern parts that are not built yet, so most of them are still open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - A boost that holds the stage gain while the current rises cannot meet boost_growth where the run point already has a low differential load. At 0.39 MΩ the τ ratio was 0.56 to 1.00.
     - high
     - The run and boost gains are chosen together from a map of growth rates against gain and board capacitance, with the boost gain below the RC-mode threshold at the smallest board.
     - Pending: ``xtal32k:spec:boost_growth``, ``todo:bench:growth``.
   * - 18
     - The tail has no headroom for a boosted current at slow_cold and 0.75 V. A threefold boost delivers about 1.5 times the current and the boosted crystal root decays.
     - high
     - VDD minus the tail node stays at least 100 mV at the boosted current, and the enable bench fails below 0.8 times the design ratio of currents.
     - Pending: ``todo:bench:enable``.
   * - 19
     - No single stage gain holds the crystal mode over a board of 0.5 pF to 2.0 pF a pin. At 2.0 pF the run-mode root decays while the boosted one grows, so the clock starts under BOOST and dies when BOOST falls.
     - high
     - ``pin_load`` takes the board capacitance ``cboard`` as a parameter, the modes and growth benches run at both ends of the range as rows of the project, and the datasheet states the range that holds.
     - The parameter and its test in ``tests/test_pin_load.py``, and the modes bench at 0.5 pF, 1.0 pF and 2.0 pF in rows ``crystal_growth_board`` and ``rc_modes_decay``. Pending for the growth bench: ``todo:bench:growth``.
   * - 20
     - Seeding one crystal excites the antiphase and in-phase modes equally, and their beat makes an envelope fit read a decay for a design that grows.
     - medium
     - Seed +V0 and −V0, fit half the difference of the arm currents and fail above an in-phase share of 0.1.
     - The steady bench seeds both crystals in antiphase. Pending: ``todo:bench:growth``, ``todo:bench:takeover``.
   * - 21
     - The CI budget used the simulation rate of the bare deck. At the 10 ns step the schematic runs about 25 times slower, so long steady runs at every point would not fit in 60 minutes.
     - high
     - The CI forms are kept short. The steady bench searches the steady amplitude with short coarse runs, skips the long run where there is none, and measures 102 cycles after a settling of 40. The long runs go to ``make characterise``, and the CI time is stated at every landing.
     - The CI time of each landing, stated in its closing note.
   * - 22
     - Differential loads in rhigh change 2.2 times over the corners, so no bias meets loop_gain and supply_current at fast_hot.
     - high
     - The loads and the resistor of the bias reference are rppd, and the 16 MΩ feedback resistors stay rhigh.
     - The input, output and boost loads and the reference resistor are rppd in the schematic, held to their values by ``tests/test_resistors.py``. ``loop_gain`` is met on the schematic. Pending: ``supply_current``, 1.88 uA at fast_hot 1.0 V with the constant-gm bias.
   * - 23
     - A boost that raises the current brings the fast RC mode back in the core with resistive nodes, and the 8/0.13 um load switch has 118 kΩ to 417 kΩ at slow_cold and 0.75 V.
     - high
     - In boost the input load opens and the output load falls, each switch is at most a tenth of its branch, and the fast roots are printed in boost mode.
     - The modes bench prints the fastest roots in boost mode. Pending: ``todo:bench:growth``.
   * - 24
     - rhigh sized at an effective width of 0.46 um comes out 9.6 % high, because the kit takes 0.04 um off the width twice. One 1,353 um leg is 4.38 MΩ.
     - low
     - Size rhigh at 3.24 kΩ a um of 0.5 um line, and hold each netlisted resistor to its value in a test.
     - The feedback legs are 1,235 um, 4.0 MΩ each, and ``tests/test_resistors.py`` holds every netlisted resistor within 1 % of its value at res_typ and 27 C. The cell rhigh_serpentine draws the same 16 MΩ in 76 legs of 64.92 um, and ``tests/test_resistor_cells.py`` holds its extracted resistance within 2 % of the hand figure at 0.42 um of effective width (16.002 MΩ against 16.001 MΩ).

Review of the core with resistive nodes
---------------------------------------

The core with resistive nodes (input and output loads in rppd, 0.6 pF of damping from each input to its output, a tail of 160/4 um and an rppd reference resistor) was reviewed by working concrete cases with the kit's models at the locked corners, at crossings of them and over 20 mismatch samples, on copies of the schematic's netlist. The review ran the project's loop, roots, modes, rcmode and steady benches and its own operating points. It did not run the growth, takeover or enable benches, which do not exist yet, and no extracted netlist. The findings below are not mended yet, and each is held open by the row named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Proposed fix
     - Held by
   * - 26
     - The steady supply current at fast_hot 1.0 V is 1.88 uA (1.94 uA in mismatch sample 9). The core tail alone draws 1.63 uA there, against 1.24 uA at typical. At 0.8 times the tail the current is still 1.59 uA while the loop gain at fast_hot 0.75 V falls to 3.08.
     - high
     - A tail of about 1.2 uA at fast_hot, and under 0.25 uA for everything else, for example a reference at a quarter of its current with a larger mirror ratio.
     - Mended on the schematic by the first attempt of the bias (the xtal32k study, section "The bias"): 1.475 uA at fast_hot 1.0 V in the steady bench, with 2 % to spare, and a loop gain of 3.10 at fast_hot 0.75 V.
   * - 27
     - BOOST adds no current and lowers the loop gain (4.00 to 3.09 at fast_hot 0.75 V), so the predicted ratio of time constants is 1.43 to 1.47 at the six points, against 0.5.
     - high
     - A switched tail leg of added 10 um fingers, with the input load opened and the output load lowered in boost, keeping damping.
     - Pending ``xtal32k:spec:boost_growth``, the boost issue.
   * - 28
     - The root near 280 kHz grows from about 1.27 times the tail current at slow_cold and fast_hot 1.0 V. At ss, -40 C, res_wcs and cap_bcs, 1.0 V and 0.5 pF (slow_cold with the MIM 10 % low) it grows at 2.3e4 /s, and from EN rising with charged crystals CLK runs near 280 kHz for 3 ms while the crystal grows beneath. With BOOST high there is no fast mode. Mismatch alone does not bring it back.
     - medium
     - A 0.7 pF MIM held the crossing at -2.7e5 /s, but moved pulling at slow_cold 0.75 V and 2 pF from -16.4 ppm to -19.3 ppm. Otherwise start always with BOOST high and keep the boost damping.
     - The crossing is not a locked corner. With the bias of the xtal32k study, section "The bias", its fastest other root decays at 2.35e4 /s (the modes deck run by hand with cap_bcs), and the damping margin is 1.56 to 1.73 times the drawn gm (the study, section "The map of the core", on the schematic before the boost). The crossing run itself stays open in ``todo:run:crossings``.
   * - 29
     - The tail has 79.7 mV of headroom at slow_cold 0.75 V against its own saturation voltage of 81.8 mV, and 77.2 mV to 82.7 mV over 20 samples. A tail of twice the width gave only 1.83 times the current.
     - medium
     - A lower source-gate voltage of the core pFET, for example a wider pFET, checked again for loop gain at fast_hot.
     - Mended at the run current: 104 mV at slow_cold 0.75 V with 80/1 um core pFETs (the xtal32k study, section "The bias"). The 100 mV at the boosted current belongs to the boost.
   * - 30
     - The rcmode bench cannot run at slow_cold 0.75 V, where the EN-low operating point needs gmin stepping, and it reports rc_grows = 1 for the kick of the bias starting (vbp dips 56 mV, the output difference reaches 1.18 V and decays at about 3e5 /s).
     - low
     - Read the growth after the bias settles, and hold vtail and cmp_tail at VDD while EN is low.
     - Mended in the rcmode bench, which judges growth only after vbp has settled. The tails are held at VSS, not VDD, by MNTOFF and MNCTOFF, because at VDD the core pFETs drive against MNPD1 and MNPD2 with the inputs low: a copy held at VDD draws 20.4 uA with EN low at typical 1.0 V against 3.0 nA (``tests/test_enable_low.py``). The EN-low operating point at slow_cold 0.75 V is solved by Newton alone (``tests/test_benches.py``).
   * - 31
     - The nfet_widened fault leaves the operating-point current at fast_hot 1.0 V at 1.806 uA with a 50/1 um nFET, because the tail sets the current.
     - low
     - Keep it as the listed miss that the architecture's section "Sign-off" foresees, once finding 26 is mended.
     - ``todo:fault:nfet_widened``.

The review found sound, with its numbers: the loop gain of 4.00 to 5.44 at the six points, a growing crystal root at every corner, supply and board, every other root decaying at the locked corners in run and boost mode, the steady state with an asymmetric mismatch sample (pull -9.0 ppm, duty 50.5 % at slow_cold 0.75 V), the EN-low state, and the boost switch at 52 kΩ or less against 450 kΩ a side. It also noted that the negres bench's pull_est_ppm (+55 ppm to +291 ppm) has the opposite sign to the roots bench and the steady pulling, so it is not quoted as a pulling figure.

Review of the bias
------------------

The first attempt of the bias (the xtal32k study, section "The bias") was reviewed by working concrete cases at slow_cold 0.75 V, fast_hot 1.0 V, at start-up and at crossings of the locked corners, on copies of the schematic's netlist. The review ran the loop and steady benches, operating points of every bias branch, 20 samples of the kit's mismatch sections at fast_hot and slow_cold, supply ramps from 1 us to 5 ms and EN toggles. It did not run the modes, rcmode or roots benches, BOOST, or any extracted netlist. None of the findings below is mended yet. Each is held by the row or test named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Proposed fix
     - Held by
   * - 32
     - The kit's mismatch breaks supply_current at fast_hot 1.0 V. The steady bench gives 1.519 uA and 1.529 uA for the mismatch samples of seeds 2 and 3, against 1.475 uA nominal. Over 20 samples the operating point spreads by 39 nA (one sigma), so the nominal margin of 25 nA is 0.6 sigma.
     - high
     - Open the window between this finding and finding 33 by removing the leakage of finding 34 and the supply rise of finding 35, then set the tail for 2 sigma on both rows. Larger reference devices, MNR1 above all, narrow the spread.
     - The reason of ``xtal32k:spec:supply_current``. The locked rows judge mismatch only for the loop gain at typical.
   * - 33
     - The kit's mismatch breaks loop_gain at fast_hot 0.75 V. Six of 20 samples fall below 3, the least 2.755 (seed 8), against 3.10 nominal. Across the samples the gain rises about 3 per uA of supply current, so 2 sigma of gain margin needs about 80 nA more current where finding 32 has 25 nA to spare.
     - high
     - As for finding 32. With this spread no tail ratio of this bias meets both rows.
     - ``tests/test_bias_review.py``, 20 samples at fast_hot 0.75 V, a listed miss. Since the tail holds were added (finding 30) the seeds draw other samples: the least was 2.857 (seed 15), with 5 of 20 below 3. With the boost's core pFETs of 104/0.8 um it is 2.767 (seed 20), with 10 of 20 below 3.
   * - 34
     - The start-up device MST3 leaks into vbp while the reference runs: 3.1 nA at fast_hot 1.0 V against 0.04 nA at typical. Moving its drain to VDD lowers the tail from 1.329 uA to 1.166 uA, so about 12 % of the current at fast_hot comes from this leakage and not from the constant-gm loop. With MST3 at 0.15/16 um the tail needs 165/4 um for a gain of 3.16 at fast_hot 0.75 V, and the headroom at slow_cold 0.75 V falls to 99.6 mV (``benches/study/bias.py``).
     - high
     - Keep MST3 off harder once the reference runs, with a longer or stacked device or a source above VSS, and set the tail again.
     - ``tests/test_bias_review.py``, the leakage at fast_hot 1.0 V, a listed miss.
   * - 35
     - The reference's current rises with the supply at fast_hot, 35.3 nA to 37.3 nA in its first branch from 0.75 V to 1.0 V, and the cell's current by 89 nA. MPR2 sees 0.92 V at 1.0 V against the 0.21 V of the diode MPR1, so the second branch carries 0.314 of the first instead of 0.25. The loop gain is hardest at 0.75 V and the current is judged at 1.0 V, so the rise spends about 90 nA of the window.
     - medium
     - Hold the drain of MPR2 near the gate of MPR1 (a cascode, or MPR2 and MNR2 longer), and give the start-up stack a current that does not double from 0.75 V to 1.0 V.
     - The reason of ``xtal32k:spec:supply_current``.
   * - 36
     - At ss, 85 C, res_bcs and cap_bcs, 1.0 V, the steady bench gives 1.535 uA, and 1.542 uA with only the nFET slow (sf); the operating point is 1.450 uA at tt there, against 1.434 uA at fast_hot. The reference current grows with n UT / R, so a slow nFET and a fast rppd together draw more than the ff corner. The locked corners do not reach this crossing.
     - high
     - Size the bias at the worst of these crossings, and run them as the crossing run.
     - ``todo:run:crossings``.
   * - 37
     - At ss, -40 C, res_bcs and cap_wcs, 0.75 V, the tail headroom is 93.9 mV (99.3 mV at res_typ), against 104.2 mV at slow_cold. The tail is still saturated (its vdsat is 82 mV) and the loop gain is 3.92. Over 20 mismatch samples at slow_cold 0.75 V the least headroom is 102.1 mV.
     - medium
     - Wider core pFETs or a tail with a lower vdsat, checked at this crossing.
     - ``todo:run:crossings``.
   * - 38
     - A 70 kOhm crystal at fast_hot 0.75 V gives a loop gain of 2.911. The locked corners pair 70 kOhm with slow_cold only, while the stated crystal allows it at any temperature.
     - medium
     - State the pairing of ESR and corner in the datasheet as an assumption, or give fast_hot the gm that 70 kOhm needs.
     - ``todo:view:datasheet`` and ``todo:run:crossings``.

The review found sound: the steady bench at fast_hot 1.0 V and 0.75 V (1.475 uA and 1.355 uA, duty 44.85 % and 46.42 %), the duty cycle in the mismatch samples and at the ss crossing (45.2 % to 48.7 %), the headroom of 104.2 mV at slow_cold 0.75 V, the start of the reference from supply ramps of 1 us, 10 us, 200 us and 5 ms at the locked points, from EN rising on a steady supply (9 us to 24 us) and after EN low for 2 us, the operating point from three other guesses (reference off, start node high, reference overdriven), each of which converged to the drawn state, and the loop gain at six other crossings at 0.75 V (3.09 to 3.53).

Review of the tail holds
------------------------

The holds of vtail and cmp_tail at VSS while EN is low (MNTOFF and MNCTOFF, finding 30) were reviewed by working concrete cases on copies of the schematic's netlist at the locked corners and at six crossings: operating points with EN low and high, with and without the holds, EN rising on a steady supply, EN falling while the loop runs at its steady amplitude, and a 1 us EN-low pulse. The review ran the loop, steady and rcmode benches. It did not run mismatch samples, BOOST, supply ramps or any extracted netlist. The review saw the holds at 0.3/0.5 um. They were then drawn at 0.3/0.13 um, and the figures of that size are given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Proposed fix
     - Held by
   * - 39
     - With EN high, MNTOFF leaks 3.16 nA out of the 1.253 uA tail at fast_hot 0.75 V, and the loop gain falls from 3.1039 to 3.0936, a tenth of its margin.
     - medium
     - Drop MNTOFF, or draw it as a thick-oxide device.
     - Mended by the minimum length: at 0.3/0.13 um the loop gain at fast_hot 0.75 V is 3.1031 against 3.1039 without the holds, which ``tests/test_enable_low.py`` holds within 0.1 %.
   * - 40
     - With EN high, MNCTOFF leaks 3.48 nA out of the 37.7 nA comparator tail at fast_hot 1.0 V. The steady current rises by 1.3 nA and the duty falls from 44.85 % to 44.36 %.
     - low
     - Drop MNCTOFF, or draw it as a thick-oxide device.
     - Mended by the minimum length: 1.475283 uA and 44.82 % at fast_hot 1.0 V in ``make``, against 1.475205 uA and 44.85 % without the holds.
   * - 41
     - Without the holds the tails are not floating. They sit at 9.2 mV to 88 mV (vtail) and 87 mV to 209 mV (cmp_tail) with EN low, set by leakage, and Newton solves every EN-low operating point without them. The holds buy levels below 0.1 mV and a fast discharge when EN falls (vtail below 10 mV in 28 ns to 60 ns, against 123 mV still 100 us after the edge without them), and their cost in run mode is findings 39 and 40.
     - low
     - State what the holds buy and cost, and test the run-mode cost.
     - This table, and ``tests/test_enable_low.py``, which also holds the EN-low current below 45 nA against 43.7 nA at fast_hot 1.0 V.
   * - 42
     - EN rising at fast_hot 1.0 V with the trapezoidal rule reads the supply current 105 us after the edge as 1.525 uA at a 20 ns step and 1.406 uA at 5 ns, against 1.434 uA with gear, which matches the operating point. The error decays over milliseconds, with and without the holds.
     - medium
     - Use gear in transients of an EN edge, or read currents from an operating point, and test the bench against it.
     - ``todo:bench:enable``.

The review found sound, with its numbers: every node within 0.1 mV of VSS with EN low at the three corners and both supplies, an EN-low current of 0.062 nA (slow_cold 0.75 V) to 35.5 nA (fast_hot 1.0 V), the running operating point within 0.2 nA of the cell without holds at the corners and six crossings, the start of the reference and the core from EN rising (vtail within 5 mV in 17 us at slow_cold 0.75 V and 29 us at fast_hot 1.0 V), EN falling at four phases of the cycle without a forward-biased well junction or a CLK edge, and a 1 us EN-low pulse after which the amplitude was the same.

The boost and the growth bench against the architecture's review
----------------------------------------------------------------

The boost that raises the core current and the growth bench answer findings 4, 5, 17, 18, 19, 20 and 23 of the xtal32k architecture's review. The table names what now holds each of them. Every figure is from ``make`` on the schematic unless the last column names a test.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Finding of the architecture's review
     - What holds it
     - Figures
   * - 4, the one-port time constant
     - The growth bench fits the envelope of a transient seeded in antiphase, and the crosscheck bench divides its run-mode time constant by the one of the crystal root of the two-port loop (row ``growth_crosscheck``). ``tests/test_growth.py`` tests the fit on a linear deck of two crystal modes with known roots and runs the crosscheck at typical 1.0 V.
     - tau_ratio 1.000 at typical 1.0 V.
   * - 5, the floor of the time constant
     - Row ``boost_growth`` on the growth bench at every corner and both supplies.
     - tau_ratio 0.190 (fast_hot 1.0 V) to 0.341 (slow_cold 0.75 V).
   * - 17, a boost that holds the stage gain
     - The boost raises the tail current 1.28-fold, opens the input load and adds 375 kOhm of output load. The boost load was chosen from growth rates and fast roots at 300 kOhm, 375 kOhm, 450 kOhm and 600 kOhm: 300 kOhm gave a predicted ratio of 0.52 at slow_cold 0.75 V, and 450 kOhm let a fast root grow at 1.2 times the boosted tail current at slow_cold 1.0 V and 0.5 pF. Rows ``rc_modes_decay_boost`` and ``boost_mode_growth``.
     - Every other root decays in boost mode, slowest at 2.14e4 1/s (slow_cold 1.0 V, 2.0 pF).
   * - 18, the headroom of the tail at the boosted current
     - ``tests/test_boost.py`` holds VDD minus vtail at 100 mV or more at slow_cold 0.75 V in boost mode.
     - 113.6 mV in run mode and 100.9 mV in boost mode at 1.28 times the tail current. The core pFETs were made 104/0.8 um for it (80/1 um left 93 mV), which cost 0.035 of loop gain at fast_hot 0.75 V (3.068), 8 nA at fast_hot 1.0 V (1.483 uA) and half the mismatch margin of the loop gain there (10 of 20 samples below 3 against 5, ``tests/test_bias_review.py``). The ss, -40 C, res_bcs, cap_wcs crossing is left at about 90 mV, a target of the second attempt of the bias.
   * - 19, no single gain over the board range
     - The growth bench runs at 0.5 pF and 2.0 pF of board (row ``envelope_growth_board``), and the modes bench in both modes at 0.5 pF, 1 pF and 2 pF.
     - Run-mode growth 31.7 1/s (fast_hot 0.75 V, 2.0 pF) to 72.2 1/s. In boost mode the ratio at 2.0 pF is 0.36 to 1.39, so the boost does not speed the start at slow_cold with a 2.0 pF board; ``tests/test_boost.py`` keeps that case as a listed miss.
   * - 20, seeding one crystal
     - The growth bench seeds +V0 and -V0 and fails above an in-phase share of 0.1 at the end of either window, tested at 0.09 and 0.11.
     - In-phase share at most 0.0036 (slow_cold, 2.0 pF, boost mode).
   * - 23, the fast mode in boost and the load switches
     - The load switches sit in the middle of each differential load and ``tests/test_boost.py`` holds each to a tenth of its branch at slow_cold 0.75 V at the trip point of the mode in which it is on. Row ``rc_modes_decay_boost`` holds every fast root in boost mode.
     - The input switch has 7.8 kOhm against 600 kOhm in run mode, and the boost switch 10.0 kOhm against 375 kOhm in boost mode.

Review of pulling at the hot corners
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Proposed fix
     - Held by
   * - 43
     - Pull -27.6 ppm at ss, 85 C, wcs, 1.0 V, 2.0 pF.
     - high
     - None kept: less damping grows a fast root at cold cap_bcs, input sinks cost loop gain.
     - ``tests/test_pulling_corners.py``, ``make pulling-corners``
