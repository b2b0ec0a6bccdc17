xtal32k study
=============

xtal32k closes one loop through two crystals and two self-biased inverters, and it runs in the antiphase crystal mode at the series resonance fs. Both ends of each crystal are held resistive by differential rppd loads, 600 kOhm between the inputs and 300 kOhm between the outputs, and a 0.6 pF MIM capacitor from each inverter's input to its output damps the fast RC mode that these loads bring. The pFET sources of both inverters share the tail node vtail, which a pFET mirror feeds from a constant-gm reference. This study gives the figures of the drawn design, the device table of ``xschem/xtal32k_sch.py``, at every corner and supply. Each table names the command that made it. ``make`` is the sign-off run, whose report is in ``build/signoff/xtal32k/``, with the log of every bench run under ``spec/``.

The sections before "The boost" and after it were made on the schematic of commit 75d8b50, before the boost, whose core pFETs were 80/1 um and whose BOOST only added an output load. The boost changed the core pFETs to 104/0.8 um, and the section "The boost" gives what that changed. The sign-off figures of the present schematic are in the results table of the documentation (``make results``).

Earlier designs were dropped on the way to this one, and their figures are not repeated here. The first schematic, with capacitive nodes, relaxed from rest in an RC mode at typical and slow_cold, and its small-signal crystal root lay far above fs, toward the parallel resonance of the crystal. Sweeps of an ideal tail and of plain inverters on that schematic showed that a boost made of more current slows the growth of the crystal mode. The design review records both.

The drawn parts
---------------

==================  ============================================================  =========================
Part                Drawn                                                         Value at res_typ and 27 C
==================  ============================================================  =========================
core nFET           MN1, MN2, 5/1 um
core pFET           MP1, MP2, 80/1 um in 8 fingers, sources on vtail
tail                MPT, 150/4 um in 16 fingers, 37.5 times MPR1
reference           MNR1 0.5/8 um, MNR2 8/4 um, MPR1 4/4 um, MPR2 1/4 um
reference resistor  RREF, 19 rppd legs of 295.1 um                                2.85 MOhm
start-up            MST1A to MST1C 0.15/100 um in a stack, MST2 4/1 um, MST3
                    0.15/4 um
feedback            RF1, RF2, 4 rhigh legs of 1,235 um each                       16.0 MOhm
input load          RIN, 4 rppd legs between xin1 and xin2                        600 kOhm
output load         ROUT, 2 rppd legs between xout1 and xout2                     300 kOhm
damping             CD1, CD2, cap_cmim 19.95 um square, input to output           0.60 pF
boost load          RDB1, RDB2, 3 rppd legs each, through MNRD 8/0.13 um          900 kOhm
comparator          MPCT 4/4 um from vbp, MPCA and MPCB 2/1 um, MNCA and MNCB
                    1/2 um
clock buffer        MPK1 and MNK1 0.15/16 um, MPK2 0.3/1 um, MNK2 0.15/1 um
held with EN low    MNPD1, MNPD2, MNOFF, MSTOFF, MNCOFF and MPOFF 0.3/0.5 um,
                    MNTOFF and MNCTOFF 0.3/0.13 um
==================  ============================================================  =========================

``python3 tests/run.py test_resistors`` holds every netlisted resistor within 1 % of its value in the table. The capacitance of CD1 and CD2 follows from the kit's area and edge values of cap_cmim. The wide pFETs are drawn in fingers, because the kit's model of a single finger over 10 um gave a fraction of the mirrored current. The reference's second branch carries a quarter of the first, and MNR2 is 32 times MNR1, so the product of the two ratios is 8. The reference resistor is rppd like the loads, which moves far less over the corners than rhigh, so the bias gives each corner nearly the same gm (29.2 uS to 32.7 uS a core inverter at the drawn tail, from ``python3 benches/study/core_map.py``).

While EN is low, MNTOFF and MNCTOFF hold vtail and cmp_tail at VSS, below 0.1 mV, where leakage alone would leave them at tens of millivolts, and they discharge vtail within 60 ns of EN falling. A copy of the cell that holds them at VDD instead draws 20.4 uA with EN low at typical 1.0 V, because the core pFETs then drive against MNPD1 and MNPD2 with the inputs low (``python3 tests/run.py test_enable_low``). The two devices, of minimum length, leave the running figures as they were. At fast_hot 1.0 V the operating-point supply current with and without them differs by 0.02 nA (1,434.455 nA against 1,434.474 nA), and the loop gain at fast_hot 0.75 V by 0.001 (3.103 against 3.104), in ``python3 benches/study/bias.py --variants drawn,no_tail_hold`` and the ngspice logs that it leaves in ``build/study/bias/``. The design review (section "Review of the tail holds") gives their cost in the steady bench.

The bias
--------

The core's bias is a constant-gm reference whose resistor RREF is rppd, mirrored into the shared tail of the two core inverters. Its current rises with absolute temperature, so fast_hot gets more current than it needs while typical and slow_cold keep a margin of loop gain. The bias is sized to hold supply_current, the loop gain and 100 mV of tail headroom at once. The start-up stack is long so that it draws little standing current, and the first stage of the clock buffer is long against the crowbar current while the slow comparator output crosses it. The operating-point guess of the schematic also holds the clock path (cmp_out at 0.15 V, clk_b at the supply), because with the long first stage Newton otherwise needs gmin stepping at typical and slow_cold.

Current budget
~~~~~~~~~~~~~~

Branch currents at the operating point with the stated crystals and pin loads are from ``python3 benches/study/bias.py --variants drawn``, and the steady average of the whole cell is from the steady bench (``make``). The reference is both of its branches, the core is the tail MPT, and the rest is the clock buffer and leakage.

===========  =====  ============  =======  =============  ===========  =======  =============  ===============
Corner       VDD    Reference nA  Core nA  Comparator nA  Start-up nA  Rest nA  Total op nA    Steady total uA
===========  =====  ============  =======  =============  ===========  =======  =============  ===============
typical      0.75   35.8          985.8    27.7           4.6          2.2      1,056.1        1.058
typical      1.0    37.9          1,046.7  29.4           11.6         2.7      1,128.2        1.134
slow_cold    0.75   28.7          788.3    21.9           3.6          1.1      843.7          0.850
slow_cold    1.0    30.5          849.0    23.7           11.6         1.3      916.1          0.919
fast_hot     0.75   46.4          1,252.5  35.5           6.0          4.5      1,344.8        1.355
fast_hot     1.0    49.0          1,329.3  37.7           12.8         5.7      1,434.5        1.475
===========  =====  ============  =======  =============  ===========  =======  =============  ===============

You can check the budget by hand at typical 1.0 V. The reference current is n UT ln(8) / RREF, which with n = 1.5, UT = 25.85 mV and RREF = 2.85 MOhm gives 28.3 nA in the first branch, where the operating point has 29.3 nA. The cell then draws 28.3 nA times 1 + 1/4 + 37.5 + 1 for the two branches, the tail and the comparator, which is 1,125 nA, and 12 nA more for the start-up stack, 1,137 nA against the 1,128 nA of the operating point. The slope factor n is the assumption of this estimate. The steady average exceeds the operating point by 6 nA at typical 1.0 V and by 41 nA at fast_hot 1.0 V, which is what is left of the buffer's crowbar current.

Loop gain, headroom and the window in gm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop gain and the headroom are from ``python3 benches/study/bias.py --variants drawn``. The last two columns are from the map below (``python3 benches/study/core_map.py``, then ``python3 benches/study/map_tables.py``). They give the core gm at which the loop gain reaches 3, and at which a root other than the crystal ones first grows on any board, each over the drawn gm of the same corner and supply.

===========  =====  =========  ===========  =============  ============  ===========================
Corner       VDD    Loop gain  Tail         Headroom over  Gain of 3 at  Fast root first grows at gm
                    (gain_fs)  headroom mV  vdss mV        gm
===========  =====  =========  ===========  =============  ============  ===========================
typical      0.75   3.59       295          191            0.874         1.73
typical      1.0    3.90       541          436            0.822         1.72
slow_cold    0.75   4.18       104          23             0.779         none up to 1.34, see below
slow_cold    1.0    4.57       350          269            0.727         1.57
fast_hot     0.75   3.10       478          353            0.976         1.73
fast_hot     1.0    3.36       723          598            0.922         1.56
===========  =====  =========  ===========  =============  ============  ===========================

Sign-off gives the same loop gain (``make``), from 3.10 at fast_hot 0.75 V to 4.57 at slow_cold 1.0 V, and 3.28 at least over its 20 mismatch samples at typical (sample 7 at 0.75 V). At slow_cold 0.75 V the operating point of the map's tail of 24 fingers needs gmin stepping, so the margin is known only up to 1.34 times the gm. The tails of 26 and 29 fingers run there, and the fast root still decays at 26 fingers and grows at 29 fingers (1.71 times the gm).

The narrow part of this design is fast_hot. A loop gain of 3 at fast_hot 0.75 V needs 0.976 times the drawn gm, and at 1.0 V the same mirror gives 6 % more current, because the reference's current rises with the supply (35.3 nA to 37.3 nA in its first branch). So supply_current holds with 1.7 % to spare (1.475 uA at fast_hot 1.0 V) and the loop gain with 3 % (3.10 at fast_hot 0.75 V). The stretch row supply_current_low (0.3 uA at 0.75 V) is missed by far, with 0.850 uA to 1.355 uA (``make``).

These margins are nominal. The design review of this bias (section "Review of the bias", findings 32 to 38) shows that they do not hold against the kit's mismatch at fast_hot, the leakage of the start-up device MST3 into vbp, and the crossings of the corners' ranges with a slow nFET at 85 C. The xtal32k architecture's section "Margins" sets the targets of a second attempt. A reference whose current rises less with the supply, no leakage from its start-up, and larger reference devices against the spread are the way there.

Steady state over the board range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The steady bench runs at 1.0 pF in ``make`` and at 0.5 pF and 2.0 pF in ``python3 benches/study/steady_boards.py`` (part of ``make characterise``). The crystal mode holds at all 18 points.

=========  ====  ======  =========  ========  ======  =======  ==========
Corner     VDD   Board   Supply uA  Pull ppm  Duty %  xin1 V   hf_amp mV
=========  ====  ======  =========  ========  ======  =======  ==========
typical    0.75  0.5 pF  1.058      -6.756    49.58   0.1055   0.045
typical    0.75  1.0 pF  1.058      -9.969    49.58   0.1047   0.042
typical    0.75  2.0 pF  1.057      -16.72    49.55   0.1028   0.037
typical    1.0   0.5 pF  1.134      -6.114    48.36   0.1126   0.054
typical    1.0   1.0 pF  1.134      -9.969    48.35   0.1117   0.049
typical    1.0   2.0 pF  1.134      -16.39    48.29   0.1096   0.043
slow_cold  0.75  0.5 pF  0.8496     -9.005    50.51   0.09235  0.048
slow_cold  0.75  1.0 pF  0.8496     -12.86    50.50   0.09189  0.043
slow_cold  0.75  2.0 pF  0.8495     -19.61    50.49   0.09117  0.038
slow_cold  1.0   0.5 pF  0.9185     -8.041    49.28   0.09938  0.058
slow_cold  1.0   1.0 pF  0.9185     -11.90    49.27   0.09897  0.052
slow_cold  1.0   2.0 pF  0.9185     -18.64    49.24   0.09817  0.045
fast_hot   0.75  0.5 pF  1.355      -7.399    46.37   0.1051   0.034
fast_hot   0.75  1.0 pF  1.355      -10.29    46.39   0.1042   0.032
fast_hot   0.75  2.0 pF  1.355      -16.72    46.33   0.1016   0.029
fast_hot   1.0   0.5 pF  1.475      -6.756    44.79   0.1127   0.042
fast_hot   1.0   1.0 pF  1.475      -10.29    44.82   0.1117   0.039
fast_hot   1.0   2.0 pF  1.476      -16.39    44.73   0.1089   0.035
=========  ====  ======  =========  ========  ======  =======  ==========

The pull follows the board by -6.4 ppm to -7.1 ppm a pF, and the supply current does not follow it. At slow_cold 0.75 V and 2.0 pF the pull is -19.61 ppm, within 0.4 ppm of the row, and this is the weakest figure of the design. The row itself is judged at 1.0 pF, where the worst pull is -12.86 ppm, but the architecture's section "Margins" asks for 2 ppm inside the row at 2.0 pF, so that the layout's pin wiring fits. Nothing between 100 kHz and 1 MHz reaches 0.06 mV. The bench reads the pull from ngspice's ``meas`` times, which carry seven digits, so the pull moves in steps of about 0.3 ppm and two points can show the same pull.

Start-up of the reference
~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 benches/study/startup_ramp.py`` ramps VDD from 0 V in 10 us and in 200 us with EN tied to VDD, and judges that the reference has started when vbn is above 50 mV 300 us after the ramp and the supply current is within 10 % of the operating point. The reference started at every corner and supply with both ramps. vbn reached 90 % of its final value for the last time between 0.56 us and 24.1 us after the start of a 10 us ramp, and between 80 us and 140 us of a 200 us ramp. ``python3 tests/run.py test_startup_ramp`` plants a reference held off (MPOFF on VSS), which the script reports as not started. Without the start-up device MST3 the reference still starts from a 10 us ramp at typical 1.0 V, so a ramp alone does not show the start-up at work. That case is a listed miss of the same test, and EN rising on a steady supply is left to the enable bench.

The nfet_widened fault
~~~~~~~~~~~~~~~~~~~~~~

With MN1 at 50/1 um instead of 5/1 um, the operating-point current at fast_hot 1.0 V is 1,436.0 nA against 1,434.5 nA (``python3 benches/study/bias.py --variants nfet_widened``), because the tail sets the core current. The fault therefore does not break the current row on this bias, as the xtal32k architecture's section "Sign-off" foresees for a tail-fed core. The same fault drops the loop gain to 1.22 at fast_hot 1.0 V and 1.15 at 0.75 V, so loop_gain would catch it. Its loop bench at slow_cold 0.75 V needs gmin stepping, so ``benches/run_deck.sh`` refuses that run.

The map of the core
-------------------

``python3 benches/study/core_map.py`` varies the tail by its finger count, in fingers of the drawn width (9.375 um), from 6 to 32 fingers against the drawn 16, which is the gm axis. It also changes one of the input load, the output load and the damping at a time from the drawn point. Each case runs the loop and roots benches at 1.0 pF and the modes bench at 0.5 pF, 1.0 pF and 2.0 pF. ``python3 benches/study/map_tables.py`` prints the tables from the CSV table that the map writes (``build/study/core_map.csv``). The crystal rate is the least over the boards, and the other root is the fastest over the boards. The drawn finger count and width are read from the schematic's device table, and ``python3 tests/run.py test_core_map`` fails when the map's drawn case is not the drawn tail.

The run took 34 minutes on 3 workers, and 20 of its 648 cases failed. Eighteen are operating points that need gmin stepping at slow_cold 0.75 V (tails of 24 and 32 fingers, for every change), and two are modes runs with the input load open at slow_cold and 2.0 pF, where the bench finds only one crystal root.

The ranges below are over the six corners and supplies, at the drawn tail. "None up to 1.34, then failed" is slow_cold 0.75 V, where the tail of 24 fingers fails.

====================  ============  ============  ====================  ==============  ======================================================
change                gain_fs       crystal 1/s   other 1/s             f_pred ppm      fast root at gm
====================  ============  ============  ====================  ==============  ======================================================
drawn                 3.1 to 4.57   32.4 to 69.6  -48734 to -21556      -65.3 to -30.8  1.56 to 1.73, none up to 1.34, then failed
input load open       6.52 to 9.51  200 to 331    -252 to 55708         -4093 to -787   1 to 1.12
input load 1200 kOhm  4.26 to 6.24  67.3 to 142   -48645 to -21538      -150 to -67.7   1.34 to 1.46, none up to 1.34, then failed
input load 400 kOhm   2.41 to 3.56  18.7 to 42.4  -48764 to -21562      -40.4 to -18.7  1.88 to 1.89, none grows, none up to 1.34, then failed
output load 600 kOhm  5.27 to 7.75  69.9 to 152   -48739 to 10346       -74.1 to -35.5  1 to 1.23
output load 150 kOhm  1.55 to 2.32  7.81 to 23    -48732 to -21556      -35.2 to -14.6  none grows, none up to 1.34, then failed
damping 0 pF          3.12 to 4.6   33.4 to 69.4  1.28e+06 to 3.90e+06  -1.92 to 43     1
damping 0.3 pF        3.11 to 4.59  33.3 to 72.1  -56455 to 4.14e+05    -20.1 to -10.1  1 to 1.12
damping 1 pF          3.08 to 4.51  30.7 to 61.5  -41123 to -17648      -129 to -49     none grows, none up to 1.34, then failed
====================  ============  ============  ====================  ==============  ======================================================

At the drawn loads and damping, the loop gain reaches 3 at 0.73 to 0.98 times the drawn gm, and a root near 260 kHz to 345 kHz first grows at 1.56 to 1.73 times it. fast_hot 0.75 V sets the low end of this window and fast_hot 1.0 V and slow_cold 1.0 V its high end. Every other root at the drawn tail is real and decays at 2.16e4 /s or faster. A heavier input load (400 kOhm) or output load (150 kOhm) widens the window at its high end but leaves a loop gain below 3 at some points (2.41 and 1.55 at least). A lighter input load (1.2 MOhm) narrows the high end to 1.34 to 1.46 times the gm. A lighter output load (600 kOhm) or less damping lets a fast root grow at the drawn gm at some point. More damping (1 pF) removes the fast root at every tail but moves the small-signal root to as far as -129 ppm. Opening the input load raises the crystal rate about five times and moves its root to -4,093 ppm to -787 ppm, with a fast root growing at the drawn gm at some points.

Pulling against amplitude
~~~~~~~~~~~~~~~~~~~~~~~~~

The steady bench on the map's netlists of 13 and 20 tail fingers gives the pull against the amplitude at xin1, at 1.0 pF (``benches/run_deck.sh steady CORNER VDD build/study/netlists/map_t13_rin600k_rout300k_cd0.6p.spice``, and the same with t20). The drawn 16 fingers are from ``make``.

=========  ====  =====================  =====================  =====================
Corner     VDD   13 fingers             16 fingers             20 fingers
=========  ====  =====================  =====================  =====================
typical    1.0   0.0879 V, -11.25 ppm   0.1117 V, -9.969 ppm   0.1420 V, -9.326 ppm
slow_cold  0.75  0.0722 V, -15.43 ppm   0.0919 V, -12.86 ppm   0.1173 V, -10.93 ppm
fast_hot   1.0   0.0866 V, -11.25 ppm   0.1117 V, -10.29 ppm   0.1426 V, -8.684 ppm
=========  ====  =====================  =====================  =====================

The pull moves by about 0.4 ppm (typical) to 0.9 ppm (slow_cold) for each 10 % of amplitude, so a larger amplitude at slow_cold would win back part of the margin at 2.0 pF. It costs current: the 20-finger tail draws 1.05 uA at slow_cold 0.75 V and 1.80 uA at fast_hot 1.0 V in the same runs.

The boost
---------

BOOST raises the core current through a second leg of the tail mirror and changes the differential loads at the same time. The leg (MPTB, 42/4 um in six fingers beside the run tail of 150/4 um) has its gate switched between VDD and vbp by a transmission gate of 0.15/4 um devices, and adds 1.28 times the run current. A switch in its drain was tried first, but the node between the leg and its switch could not be solved by Newton alone at slow_cold 0.75 V. In boost the input load opens, through an nFET of 20/0.13 um in its middle, and an output load of 375 kOhm (one rppd leg of 187.5 kOhm a side, around an nFET of 20/0.13 um) is put in parallel with the 300 kOhm of the run mode. Both switches sit where the antiphase mode sees an AC ground.

The points below were run on copies of the schematic's netlist with ``benches/run_deck.sh roots`` and ``benches/run_deck.sh modes`` (board 0.5 pF), and the headroom from an operating point at slow_cold 0.75 V with BOOST high. The predicted ratio is sigma_pred_per_s over sigma_pred_boost_per_s at slow_cold 0.75 V, the worst corner. A boost that kept the input load gave predicted ratios of 0.62 to 0.98, which is why every point here opens it.

.. list-table::
   :header-rows: 1

   * - Boost leg
     - Boost output load
     - Core pFET
     - Predicted ratio
     - Fastest other root in boost, slow_cold 1.0 V, 0.5 pF
     - Headroom in boost
   * - 150/4 um (2.0 times)
     - 300 kOhm
     - 80/1 um
     - 0.085
     - grows, 9.06e3 1/s at 73 kHz
     - not run
   * - 75/4 um (1.5 times)
     - 300 kOhm
     - 80/1 um
     - 0.27
     - decays
     - 83.8 mV
   * - 75/4 um (1.5 times)
     - 300 kOhm
     - 160/0.5 um
     - 0.29
     - decays
     - 106.9 mV, but a loop gain of 2.93 at fast_hot 0.75 V
   * - 42/4 um (1.28 times)
     - 300 kOhm
     - 104/0.8 um
     - 0.52
     - decays
     - 100.9 mV
   * - 42/4 um (1.28 times)
     - 600 kOhm
     - 104/0.8 um
     - 0.15
     - grows, 713 1/s at 48 kHz
     - 100.9 mV
   * - 42/4 um (1.28 times), drawn
     - 375 kOhm
     - 104/0.8 um
     - 0.33
     - decays, and still decays with a 77/4 um leg (1.51 times)
     - 100.9 mV

The drawn point gives a measured tau_ratio of 0.190 (fast_hot 1.0 V) to 0.341 (slow_cold 0.75 V) on the growth bench in ``make``, against at most 0.5, and no other root grows in boost mode at any corner, supply or board. The start-up estimate is 0.052 s to 0.083 s. With a 2.0 pF board the boost helps much less: the ratio is 0.36 at fast_hot, 0.64 to 0.75 at typical and 1.06 to 1.39 at slow_cold (growth bench at the board ends in ``make``). A boost load high enough for 2.0 pF lets a fast root grow at 0.5 pF, so no single boost gain covers the board range, as finding 19 of the xtal32k architecture's review foresaw. The shorter core pFETs cost 0.035 of loop gain at fast_hot 0.75 V (3.068), 8 nA at fast_hot 1.0 V (1.483 uA) and no pulling that the steady bench resolves at slow_cold 0.75 V with a 2.0 pF board (-19.61 ppm before and after, ``benches/run_deck.sh steady slow_cold 0.75 board=2p``), and in the kit's mismatch at fast_hot 0.75 V 10 of 20 samples now fall below a loop gain of 3, against 5 before.

The modes of the loop
---------------------

The roots bench looks only within ±5,000 ppm of fs. The modes bench fits the arm-port impedance from 1 Hz to 1 GHz and finds every root of the loop with both motional arms attached, and the rcmode bench looks for a growing mode in a transient from EN rising. Both run in ``make`` at every corner and supply and at 0.5 pF, 1.0 pF and 2.0 pF of board on each pin. The crystal root is the fastest crystal root, and the other root is the fastest of the rest. Every other root is real, in run and in boost mode.

=========  ====  ======  ===========  ===========  ============  =================  =================  ==========
Corner     VDD   Board   Crystal      Crystal ppm  Other root    Crystal root       Other root boost   rc_grows
                         root 1/s                  1/s           boost 1/s          1/s                run, boost
=========  ====  ======  ===========  ===========  ============  =================  =================  ==========
typical    0.75  0.5 pF  47.2         -33.3        -3.29e4       30.8               -3.29e4            0, 0
typical    0.75  1.0 pF  46.8         -46.4        -3.26e4       30.5               -3.26e4            0, 0
typical    0.75  2.0 pF  45.5         -72.4        -3.20e4       29.5               -3.20e4            0, 0
typical    1.0   0.5 pF  51.9         -32.2        -3.29e4       34.6               -3.29e4            0, 0
typical    1.0   1.0 pF  51.6         -46.3        -3.26e4       34.3               -3.26e4            0, 0
typical    1.0   2.0 pF  50.3         -74.1        -3.20e4       33.2               -3.20e4            0, 0
slow_cold  0.75  0.5 pF  65.0         -45.9        -2.20e4       44.1               -2.20e4            0, 0
slow_cold  0.75  1.0 pF  64.5         -65.3        -2.19e4       43.6               -2.19e4            0, 0
slow_cold  0.75  2.0 pF  62.5         -103.5       -2.16e4       41.9               -2.16e4            0, 0
slow_cold  1.0   0.5 pF  71.9         -43.5        -2.20e4       48.8               -2.20e4            0, 0
slow_cold  1.0   1.0 pF  71.5         -64.4        -2.19e4       48.3               -2.19e4            0, 0
slow_cold  1.0   2.0 pF  69.6         -105.8       -2.16e4       46.7               -2.16e4            0, 0
fast_hot   0.75  0.5 pF  33.4         -22.2        -5.10e4       21.6               -5.10e4            0, 0
fast_hot   0.75  1.0 pF  33.1         -30.8        -5.02e4       21.4               -5.02e4            0, 0
fast_hot   0.75  2.0 pF  32.4         -47.9        -4.86e4       20.7               -4.86e4            0, 0
fast_hot   1.0   0.5 pF  36.8         -21.6        -5.11e4       24.4               -5.11e4            0, 0
fast_hot   1.0   1.0 pF  36.6         -30.9        -5.02e4       24.2               -5.02e4            0, 0
fast_hot   1.0   2.0 pF  35.9         -49.2        -4.87e4       23.5               -4.87e4            0, 0
=========  ====  ======  ===========  ===========  ============  =================  =================  ==========

The crystal root grows at every point, from 32.4 /s to 71.9 /s, so crystal_growth_board is met on the schematic, and its rate and frequency at 1.0 pF equal those of the roots bench. Every other root decays, the slowest at 2.16e4 /s at slow_cold 1.0 V and 2.0 pF, so rc_modes_decay is met too. The rcmode bench finds no growing mode at any point, in run or in boost mode (rc_grows = 0, the stretch row rc_mode_from_enable). What is left of the difference once vbp has settled is the crystal mode at fs. The settled window lasts less than 200 us, a few periods of fs, which is too short to give the crystal's rate, so the rates that the bench prints there (-1,406 /s to +46 /s) are no measure of the root.

The bench judges growth only after the bias has settled, because a transient from EN rising mixes the start of the reference with the mode. The former core with capacitive nodes (``tests/cases/xtal32k_capacitive_nodes.spice``) shows this. It has a growing RC root, and at slow_cold 1.0 V and 0.5 pF its transient from EN rising reads 8.96e6 /s against a root of 2.84e6 /s. The output difference passes 20 mV 1.7 us after EN rises and comes within 10 % of its full swing of 0.86 V about 5 us after, long before the bias settles, so the bench can read the mode only from the start. From a settled bias (EN high from the operating point) the transient gives 2.85e6 /s. ``python3 tests/run.py test_rcmode`` makes these runs and holds the settled reading within 5 % of the root, and the reading from EN rising stays a listed miss of the same test.

Transients from rest and from charged crystals
----------------------------------------------

``python3 benches/study/rest.py`` runs 6 ms of the whole cell with both crystals at typical 1.0 V, slow_cold 0.75 V and fast_hot 1.0 V, once from the operating point (seed 0 V) and once with each C1 charged to 40 V at t = 0, in antiphase. It runs the drawn cell and two variants with a quarter and four times the feedback resistance. The clock frequency is taken over the last 2 ms, and the fs component of the motional current of X1 over the first and the last millisecond. The time step of 0.4 us lowers a frequency by (ω·h)²/12, about 570 ppm, so the clock column only tells the crystal mode from another mode and judges no pulling.

=========  ====  ======  =======  ============  ===========  ==========
Corner     VDD   Seed V  CLK ppm  xin1 pp V     fs first nA  fs last nA
=========  ====  ======  =======  ============  ===========  ==========
typical    1.0   0       none     0.000         0.00         0.00
typical    1.0   40      -439     0.022         29.51        37.93
slow_cold  0.75  0       none     0.000         0.00         0.00
slow_cold  0.75  40      -722     0.026         29.68        40.34
fast_hot   1.0   0       none     0.000         0.00         0.00
fast_hot   1.0   40      none     0.018         29.30        35.03
=========  ====  ======  =======  ============  ===========  ==========

The drawn cell does not leave its operating point when nothing disturbs it, because no root other than the crystal ones grows, and a transient from the exact operating point gives the crystal nothing to grow from. The relaxation mode of the first schematic is gone. With charged crystals the crystal mode holds and grows at every point, and the two variants of the feedback behave alike (fs current from 29.1 nA to 29.7 nA in the first millisecond and 32.8 nA to 41.1 nA in the last). At fast_hot 1.0 V CLK does not yet toggle at this amplitude (18 mV peak to peak at xin1), while at typical and slow_cold it does. The start from rest under noise, and the amplitude at which CLK starts, are left to the growth and takeover benches.

The resistor cells
------------------

The 16 MOhm feedback resistor and the two differential loads are drawn as cells of the library's serpentine procedure, ``xtal::rhigh_serpentine``: legs of 0.5 um line at a space of 0.36 um, joined in series by Metal1 at alternate ends, one dummy leg at each side tied to vss, and a p-tap ring. The core's schematic keeps its resistors in a few long legs, which simulate faster, and ``python3 tests/run.py test_resistor_cells`` holds each cell's value to its part of the core within 1 %. Each cell is clean in the kit's DRC and matches its schematic in LVS (``signoff run signoff/xtal32k.toml --only drc,lvs,pex``, which gives the areas below).

.. list-table::
   :header-rows: 1

   * - Cell
     - Type
     - Legs
     - Area um2
     - R extracted
     - R by hand
     - C extracted
     - C by hand
   * - rhigh_serpentine
     - rhigh
     - 76 of 64.92 um
     - 4,655
     - 16.002 MOhm
     - 16.001 MOhm
     - 582.6 fF
     - 684.8 fF
   * - load_in
     - rppd
     - 18 of 65.37 um
     - 1,284
     - 600.29 kOhm
     - 600.04 kOhm
     - 153.2 fF
     - 176.8 fF
   * - load_out
     - rppd
     - 9 of 65.37 um
     - 756
     - 300.15 kOhm
     - 300.02 kOhm
     - 85.9 fF
     - 97.2 fF

The extracted resistance is the netlist of ``signoff extract`` in ngspice at res_typ and 27 C, with 0.1 V across the cell. The hand figure is the count of legs times the sheet resistance over the effective width, plus the end resistance rzspec / w at both ends of each leg, from the kit's model cards: 1,360 Ohm a square on 0.42 um and 160 Ohm an end for rhigh, 260 Ohm a square on 0.512 um and 70 Ohm an end for rppd. The two agree within 0.04 %, and the rest is the Metal1 between the legs. The extracted capacitance is the sum of every capacitor of the extracted netlist. The hand figure takes Magic's poly values of the kit, 87.433 aF a um2 of area and 44.537 aF a um of edge, on every edge of every leg with the dummies. It is 15 % above Magic's, which shields the facing edges of two legs 0.36 um apart. The tests hold the same figures (2 % on the resistance, 25 % on the capacitance). The cells are layouts of their own, so these figures do not depend on the core's schematic.

For LVS the legs are merged in series and compared with the schematic, which draws every leg. In the netlist that sign-off simulates nothing is merged: each leg is its own kit resistor, with ``postsim=1``, joined to the next by its extracted Metal1. Magic puts the capacitance of each resistor body on a node of its own, tied to ground through 1e15 Ohm, so it loads nothing, and what loads the line is the kit model's own capacitance.

The core with its extracted resistor cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 benches/study/extracted_resistors.py`` shows what the line capacitance of the drawn resistors does to the loop. It runs the modes bench at 1.0 pF of board and the steady bench at every corner and supply on three netlists of the core: the schematic; "cells", with the feedback resistors and the loads replaced by the netlists that ``signoff extract`` gives for the three cells; and "bodies", the schematic with Magic's body capacitance of each cell (564.1 fF, 148.7 fF and 83.6 fF, printed by the script) added on the nodes of its legs, half a leg's share at each end. "Bodies" counts the line about twice, the model's and Magic's, so it bounds the effect from above.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - Crystal root 1/s, schematic / cells / bodies
     - Crystal root ppm, schematic / cells / bodies
     - Fastest other root decays 1/s, schematic / cells / bodies
     - Steady pull ppm, schematic
     - Steady pull ppm, bodies
     - Steady xin1 V, bodies
   * - typical
     - 0.75
     - 46.8 / 46.9 / 47.1
     - -46.4 / -46.0 / -48.2
     - 32,590 / 32,653 / 34,099
     - -9.969
     - -11.25
     - 0.1044
   * - typical
     - 1.0
     - 51.6 / 51.7 / 52.0
     - -46.3 / -45.8 / -47.9
     - 32,586 / 32,650 / 34,092
     - -9.969
     - -10.61
     - 0.1113
   * - slow_cold
     - 0.75
     - 64.5 / 64.6 / 65.2
     - -65.3 / -64.6 / -68.5
     - 21,860 / 21,908 / 22,872
     - -12.86
     - -14.47
     - 0.09179
   * - slow_cold
     - 1.0
     - 71.5 / 71.6 / 72.4
     - -64.4 / -63.6 / -67.4
     - 21,856 / 21,904 / 22,866
     - -11.90
     - -13.50
     - 0.09878
   * - fast_hot
     - 0.75
     - 33.1 / 33.2 / 33.3
     - -30.8 / -30.6 / -31.9
     - 50,161 / 50,235 / 52,197
     - -10.29
     - -11.25
     - 0.1037
   * - fast_hot
     - 1.0
     - 36.6 / 36.7 / 36.8
     - -30.9 / -30.6 / -31.8
     - 50,248 / 50,322 / 52,312
     - -10.29
     - -11.25
     - 0.1112

The extracted cells leave the loop as it is on the schematic. The crystal root moves by 0.1 /s and by 0.3 ppm to 0.8 ppm, and the fastest other root by 0.2 %. Even twice the line capacitance moves the steady pull by 0.6 ppm to 1.6 ppm further negative (worst -14.47 ppm at slow_cold 0.75 V, against 20 ppm), raises the crystal growth by 0.4 % to 1.3 % and damps the fastest other root 4 % to 5 % more. The supply current and the fast-mode amplitude do not change. With 3 runs at a time, a modes run took 2 s to 3 s on the schematic and on "bodies" and 31 s to 33 s on "cells", and a steady run 295 s to 326 s.

Crossings
---------

The locked corners tie each MOS corner to one temperature and to one end of the resistors and capacitors. The crossings in ``benches/crossings.toml`` break those ties: ss at -40 C with the resistors and capacitors at their other ends, among them the crossing of design review finding 28 (ss, -40 C, res_wcs, cap_bcs), ff at 85 C and 0.75 V, sf and fs at -40 C and 85 C, and the resistors and capacitors against the MOS corner at 85 C. ``make crossings`` runs the loop bench at 1 pF and the modes bench at 0.5 pF, 1 pF and 2 pF of board at each of the 11 crossings and their supplies, and judges the figures against the rows loop_gain, crystal_growth_board and rc_modes_decay. Each crossing takes the crystal ESR of the nearest locked corner (70 kOhm where it is slow and cold, 50 kOhm elsewhere), and sf and fs take the kit's typical diodes, because the kit has no diode section for them.

Every row is met at every crossing (140 values met, none missed, no run failed). The least loop gain is 3.18 at fs_hot 0.75 V, the slowest crystal growth 36.87 1/s at ff_hot 0.75 V and 2 pF, and the slowest decay of a root other than the crystal ones 2.294e4 1/s at ss_cold_res_wcs_cap_bcs 1.0 V and 2 pF. The table below is the first one that ``make crossings`` printed, on the schematic with the tail holds of 0.3/0.13 um and before the boost. The roots and rcmode benches are not run at the crossings. The steady bench runs only at the corners of ``make pulling-corners`` (next section), among them the crossing of ff, 85 C, res and cap wcs, where the pull fails with a 2.0 pF board, so the current, pulling and duty rows are not judged at the other crossings. In boost mode, which ``make crossings`` does not judge, a fast root grows at 1.8e3 1/s at ss_cold_res_wcs_cap_bcs, 1.0 V and 0.5 pF (``RUN_DECK_CORNERS=benches/crossings.toml benches/run_deck.sh modes ss_cold_res_wcs_cap_bcs 1.0 board=0.5p``).

=======================  ========  =====  =========================  =========  =====  ======
crossing                 supply V  board  figure                     value      limit  result
=======================  ========  =====  =========================  =========  =====  ======
ss_cold_res_bcs_cap_bcs  0.75      1p     loop.gain_fs               3.929      >= 3   met
ss_cold_res_bcs_cap_bcs  0.75      0.5p   modes.crystal_sigma_per_s  49.7       >= 0   met
ss_cold_res_bcs_cap_bcs  0.75      0.5p   modes.rc_decay_per_s       3.911e+04  >= 0   met
ss_cold_res_bcs_cap_bcs  0.75      1p     modes.crystal_sigma_per_s  49.59      >= 0   met
ss_cold_res_bcs_cap_bcs  0.75      1p     modes.rc_decay_per_s       3.882e+04  >= 0   met
ss_cold_res_bcs_cap_bcs  0.75      2p     modes.crystal_sigma_per_s  48.92      >= 0   met
ss_cold_res_bcs_cap_bcs  0.75      2p     modes.rc_decay_per_s       3.832e+04  >= 0   met
ss_cold_res_bcs_cap_bcs  1.0       1p     loop.gain_fs               4.321      >= 3   met
ss_cold_res_bcs_cap_bcs  1.0       0.5p   modes.crystal_sigma_per_s  55.29      >= 0   met
ss_cold_res_bcs_cap_bcs  1.0       0.5p   modes.rc_decay_per_s       3.91e+04   >= 0   met
ss_cold_res_bcs_cap_bcs  1.0       1p     modes.crystal_sigma_per_s  55.25      >= 0   met
ss_cold_res_bcs_cap_bcs  1.0       1p     modes.rc_decay_per_s       3.881e+04  >= 0   met
ss_cold_res_bcs_cap_bcs  1.0       2p     modes.crystal_sigma_per_s  54.68      >= 0   met
ss_cold_res_bcs_cap_bcs  1.0       2p     modes.rc_decay_per_s       3.829e+04  >= 0   met
ss_cold_res_wcs_cap_bcs  0.75      1p     loop.gain_fs               4.187      >= 3   met
ss_cold_res_wcs_cap_bcs  0.75      0.5p   modes.crystal_sigma_per_s  65.47      >= 0   met
ss_cold_res_wcs_cap_bcs  0.75      0.5p   modes.rc_decay_per_s       2.346e+04  >= 0   met
ss_cold_res_wcs_cap_bcs  0.75      1p     modes.crystal_sigma_per_s  65.27      >= 0   met
ss_cold_res_wcs_cap_bcs  0.75      1p     modes.rc_decay_per_s       2.328e+04  >= 0   met
ss_cold_res_wcs_cap_bcs  0.75      2p     modes.crystal_sigma_per_s  63.92      >= 0   met
ss_cold_res_wcs_cap_bcs  0.75      2p     modes.rc_decay_per_s       2.295e+04  >= 0   met
ss_cold_res_wcs_cap_bcs  1.0       1p     loop.gain_fs               4.58       >= 3   met
ss_cold_res_wcs_cap_bcs  1.0       0.5p   modes.crystal_sigma_per_s  72.31      >= 0   met
ss_cold_res_wcs_cap_bcs  1.0       0.5p   modes.rc_decay_per_s       2.346e+04  >= 0   met
ss_cold_res_wcs_cap_bcs  1.0       1p     modes.crystal_sigma_per_s  72.24      >= 0   met
ss_cold_res_wcs_cap_bcs  1.0       1p     modes.rc_decay_per_s       2.327e+04  >= 0   met
ss_cold_res_wcs_cap_bcs  1.0       2p     modes.crystal_sigma_per_s  71.09      >= 0   met
ss_cold_res_wcs_cap_bcs  1.0       2p     modes.rc_decay_per_s       2.294e+04  >= 0   met
ss_cold_res_bcs_cap_wcs  0.75      1p     loop.gain_fs               3.922      >= 3   met
ss_cold_res_bcs_cap_wcs  0.75      0.5p   modes.crystal_sigma_per_s  49.46      >= 0   met
ss_cold_res_bcs_cap_wcs  0.75      0.5p   modes.rc_decay_per_s       3.671e+04  >= 0   met
ss_cold_res_bcs_cap_wcs  0.75      1p     modes.crystal_sigma_per_s  49.19      >= 0   met
ss_cold_res_bcs_cap_wcs  0.75      1p     modes.rc_decay_per_s       3.645e+04  >= 0   met
ss_cold_res_bcs_cap_wcs  0.75      2p     modes.crystal_sigma_per_s  48.2       >= 0   met
ss_cold_res_bcs_cap_wcs  0.75      2p     modes.rc_decay_per_s       3.6e+04    >= 0   met
ss_cold_res_bcs_cap_wcs  1.0       1p     loop.gain_fs               4.314      >= 3   met
ss_cold_res_bcs_cap_wcs  1.0       0.5p   modes.crystal_sigma_per_s  55.08      >= 0   met
ss_cold_res_bcs_cap_wcs  1.0       0.5p   modes.rc_decay_per_s       3.67e+04   >= 0   met
ss_cold_res_bcs_cap_wcs  1.0       1p     modes.crystal_sigma_per_s  54.86      >= 0   met
ss_cold_res_bcs_cap_wcs  1.0       1p     modes.rc_decay_per_s       3.644e+04  >= 0   met
ss_cold_res_bcs_cap_wcs  1.0       2p     modes.crystal_sigma_per_s  53.93      >= 0   met
ss_cold_res_bcs_cap_wcs  1.0       2p     modes.rc_decay_per_s       3.598e+04  >= 0   met
ff_hot                   0.75      1p     loop.gain_fs               3.21       >= 3   met
ff_hot                   0.75      0.5p   modes.crystal_sigma_per_s  38.5       >= 0   met
ff_hot                   0.75      0.5p   modes.rc_decay_per_s       3.705e+04  >= 0   met
ff_hot                   0.75      1p     modes.crystal_sigma_per_s  38.11      >= 0   met
ff_hot                   0.75      1p     modes.rc_decay_per_s       3.64e+04   >= 0   met
ff_hot                   0.75      2p     modes.crystal_sigma_per_s  36.87      >= 0   met
ff_hot                   0.75      2p     modes.rc_decay_per_s       3.522e+04  >= 0   met
sf_cold                  0.75      1p     loop.gain_fs               4.022      >= 3   met
sf_cold                  0.75      0.5p   modes.crystal_sigma_per_s  56.72      >= 0   met
sf_cold                  0.75      0.5p   modes.rc_decay_per_s       2.838e+04  >= 0   met
sf_cold                  0.75      1p     modes.crystal_sigma_per_s  56.44      >= 0   met
sf_cold                  0.75      1p     modes.rc_decay_per_s       2.817e+04  >= 0   met
sf_cold                  0.75      2p     modes.crystal_sigma_per_s  55.21      >= 0   met
sf_cold                  0.75      2p     modes.rc_decay_per_s       2.778e+04  >= 0   met
sf_cold                  1.0       1p     loop.gain_fs               4.348      >= 3   met
sf_cold                  1.0       0.5p   modes.crystal_sigma_per_s  61.93      >= 0   met
sf_cold                  1.0       0.5p   modes.rc_decay_per_s       2.838e+04  >= 0   met
sf_cold                  1.0       1p     modes.crystal_sigma_per_s  61.71      >= 0   met
sf_cold                  1.0       1p     modes.rc_decay_per_s       2.816e+04  >= 0   met
sf_cold                  1.0       2p     modes.crystal_sigma_per_s  60.57      >= 0   met
sf_cold                  1.0       2p     modes.rc_decay_per_s       2.777e+04  >= 0   met
sf_hot                   0.75      1p     loop.gain_fs               3.621      >= 3   met
sf_hot                   0.75      0.5p   modes.crystal_sigma_per_s  46.79      >= 0   met
sf_hot                   0.75      0.5p   modes.rc_decay_per_s       3.752e+04  >= 0   met
sf_hot                   0.75      1p     modes.crystal_sigma_per_s  46.42      >= 0   met
sf_hot                   0.75      1p     modes.rc_decay_per_s       3.711e+04  >= 0   met
sf_hot                   0.75      2p     modes.crystal_sigma_per_s  45.15      >= 0   met
sf_hot                   0.75      2p     modes.rc_decay_per_s       3.636e+04  >= 0   met
sf_hot                   1.0       1p     loop.gain_fs               3.869      >= 3   met
sf_hot                   1.0       0.5p   modes.crystal_sigma_per_s  50.47      >= 0   met
sf_hot                   1.0       0.5p   modes.rc_decay_per_s       3.753e+04  >= 0   met
sf_hot                   1.0       1p     modes.crystal_sigma_per_s  50.14      >= 0   met
sf_hot                   1.0       1p     modes.rc_decay_per_s       3.711e+04  >= 0   met
sf_hot                   1.0       2p     modes.crystal_sigma_per_s  48.91      >= 0   met
sf_hot                   1.0       2p     modes.rc_decay_per_s       3.636e+04  >= 0   met
fs_cold                  0.75      1p     loop.gain_fs               3.312      >= 3   met
fs_cold                  0.75      0.5p   modes.crystal_sigma_per_s  44.91      >= 0   met
fs_cold                  0.75      0.5p   modes.rc_decay_per_s       2.838e+04  >= 0   met
fs_cold                  0.75      1p     modes.crystal_sigma_per_s  44.53      >= 0   met
fs_cold                  0.75      1p     modes.rc_decay_per_s       2.817e+04  >= 0   met
fs_cold                  0.75      2p     modes.crystal_sigma_per_s  43.19      >= 0   met
fs_cold                  0.75      2p     modes.rc_decay_per_s       2.78e+04   >= 0   met
fs_cold                  1.0       1p     loop.gain_fs               3.625      >= 3   met
fs_cold                  1.0       0.5p   modes.crystal_sigma_per_s  50.21      >= 0   met
fs_cold                  1.0       0.5p   modes.rc_decay_per_s       2.838e+04  >= 0   met
fs_cold                  1.0       1p     modes.crystal_sigma_per_s  49.87      >= 0   met
fs_cold                  1.0       1p     modes.rc_decay_per_s       2.817e+04  >= 0   met
fs_cold                  1.0       2p     modes.crystal_sigma_per_s  48.57      >= 0   met
fs_cold                  1.0       2p     modes.rc_decay_per_s       2.778e+04  >= 0   met
fs_hot                   0.75      1p     loop.gain_fs               3.18       >= 3   met
fs_hot                   0.75      0.5p   modes.crystal_sigma_per_s  39.38      >= 0   met
fs_hot                   0.75      0.5p   modes.rc_decay_per_s       3.733e+04  >= 0   met
fs_hot                   0.75      1p     modes.crystal_sigma_per_s  38.98      >= 0   met
fs_hot                   0.75      1p     modes.rc_decay_per_s       3.683e+04  >= 0   met
fs_hot                   0.75      2p     modes.crystal_sigma_per_s  37.7       >= 0   met
fs_hot                   0.75      2p     modes.rc_decay_per_s       3.593e+04  >= 0   met
fs_hot                   1.0       1p     loop.gain_fs               3.432      >= 3   met
fs_hot                   1.0       0.5p   modes.crystal_sigma_per_s  43.3       >= 0   met
fs_hot                   1.0       0.5p   modes.rc_decay_per_s       3.735e+04  >= 0   met
fs_hot                   1.0       1p     modes.crystal_sigma_per_s  42.92      >= 0   met
fs_hot                   1.0       1p     modes.rc_decay_per_s       3.686e+04  >= 0   met
fs_hot                   1.0       2p     modes.crystal_sigma_per_s  41.65      >= 0   met
fs_hot                   1.0       2p     modes.rc_decay_per_s       3.596e+04  >= 0   met
ss_hot_res_bcs_cap_bcs   0.75      1p     loop.gain_fs               3.568      >= 3   met
ss_hot_res_bcs_cap_bcs   0.75      0.5p   modes.crystal_sigma_per_s  41.33      >= 0   met
ss_hot_res_bcs_cap_bcs   0.75      0.5p   modes.rc_decay_per_s       5.169e+04  >= 0   met
ss_hot_res_bcs_cap_bcs   0.75      1p     modes.crystal_sigma_per_s  41.15      >= 0   met
ss_hot_res_bcs_cap_bcs   0.75      1p     modes.rc_decay_per_s       5.112e+04  >= 0   met
ss_hot_res_bcs_cap_bcs   0.75      2p     modes.crystal_sigma_per_s  40.4       >= 0   met
ss_hot_res_bcs_cap_bcs   0.75      2p     modes.rc_decay_per_s       5.014e+04  >= 0   met
ss_hot_res_bcs_cap_bcs   1.0       1p     loop.gain_fs               3.838      >= 3   met
ss_hot_res_bcs_cap_bcs   1.0       0.5p   modes.crystal_sigma_per_s  44.9       >= 0   met
ss_hot_res_bcs_cap_bcs   1.0       0.5p   modes.rc_decay_per_s       5.169e+04  >= 0   met
ss_hot_res_bcs_cap_bcs   1.0       1p     modes.crystal_sigma_per_s  44.75      >= 0   met
ss_hot_res_bcs_cap_bcs   1.0       1p     modes.rc_decay_per_s       5.112e+04  >= 0   met
ss_hot_res_bcs_cap_bcs   1.0       2p     modes.crystal_sigma_per_s  44.05      >= 0   met
ss_hot_res_bcs_cap_bcs   1.0       2p     modes.rc_decay_per_s       5.012e+04  >= 0   met
ff_hot_res_wcs_cap_wcs   0.75      1p     loop.gain_fs               3.297      >= 3   met
ff_hot_res_wcs_cap_wcs   0.75      0.5p   modes.crystal_sigma_per_s  43.35      >= 0   met
ff_hot_res_wcs_cap_wcs   0.75      0.5p   modes.rc_decay_per_s       2.873e+04  >= 0   met
ff_hot_res_wcs_cap_wcs   0.75      1p     modes.crystal_sigma_per_s  42.73      >= 0   met
ff_hot_res_wcs_cap_wcs   0.75      1p     modes.rc_decay_per_s       2.822e+04  >= 0   met
ff_hot_res_wcs_cap_wcs   0.75      2p     modes.crystal_sigma_per_s  40.87      >= 0   met
ff_hot_res_wcs_cap_wcs   0.75      2p     modes.rc_decay_per_s       2.728e+04  >= 0   met
ff_hot_res_wcs_cap_wcs   1.0       1p     loop.gain_fs               3.582      >= 3   met
ff_hot_res_wcs_cap_wcs   1.0       0.5p   modes.crystal_sigma_per_s  48.03      >= 0   met
ff_hot_res_wcs_cap_wcs   1.0       0.5p   modes.rc_decay_per_s       2.877e+04  >= 0   met
ff_hot_res_wcs_cap_wcs   1.0       1p     modes.crystal_sigma_per_s  47.43      >= 0   met
ff_hot_res_wcs_cap_wcs   1.0       1p     modes.rc_decay_per_s       2.827e+04  >= 0   met
ff_hot_res_wcs_cap_wcs   1.0       2p     modes.crystal_sigma_per_s  45.55      >= 0   met
ff_hot_res_wcs_cap_wcs   1.0       2p     modes.rc_decay_per_s       2.736e+04  >= 0   met
sf_hot_res_bcs_cap_bcs   1.0       1p     loop.gain_fs               3.767      >= 3   met
sf_hot_res_bcs_cap_bcs   1.0       0.5p   modes.crystal_sigma_per_s  43.84      >= 0   met
sf_hot_res_bcs_cap_bcs   1.0       0.5p   modes.rc_decay_per_s       5.165e+04  >= 0   met
sf_hot_res_bcs_cap_bcs   1.0       1p     modes.crystal_sigma_per_s  43.68      >= 0   met
sf_hot_res_bcs_cap_bcs   1.0       1p     modes.rc_decay_per_s       5.108e+04  >= 0   met
sf_hot_res_bcs_cap_bcs   1.0       2p     modes.crystal_sigma_per_s  42.96      >= 0   met
sf_hot_res_bcs_cap_bcs   1.0       2p     modes.rc_decay_per_s       5.007e+04  >= 0   met
=======================  ========  =====  =========================  =========  =====  ======

Pulling at the hot corners
--------------------------

The locked corners pair slow transistors and wcs resistors and capacitors only with -40 C, and typical transistors only with 27 C. With a 2.0 pF board the drawn cell pulls beyond the row where the slow transistors run warmer, and at typical 85 C. ``make pulling-corners`` runs the steady bench with a 2.0 pF board at every corner of ``benches/pulling_corners.toml``, and ``python3 tests/run.py test_pulling_corners`` runs its first three corners at 0.75 V, where each pulls most, with each case that misses the row listed as a miss. The table below is from these two runs on the drawn schematic.

=============================  ======  ========  =========  ======  ======
Corner                         R1      VDD       Pull ppm   Supply  Duty %
                               kOhm                         uA
=============================  ======  ========  =========  ======  ======
ss, 27 C, res and cap wcs      70      0.75      -22.50     1.021   49.99
ss, 27 C, res and cap wcs      70      1.0       -22.18     1.093   48.87
ss, 85 C, res and cap wcs      70      0.75      -27.64     1.172   49.51
ss, 85 C, res and cap wcs      70      1.0       -27.64     1.248   48.31
ss, 85 C, res and cap wcs      50      1.0       -24.75     1.248   48.36
tt, 85 C                       50      0.75      -20.89     1.229   48.70
tt, 85 C                       50      1.0       -20.57     1.315   47.34
ff, 85 C, res and cap wcs      50      0.75      -26.03     1.133   45.40
ff, 85 C, res and cap wcs      50      1.0       -26.03     1.244   43.48
ff, -40 C, res and cap wcs     50      0.75      -20.25     0.721   49.31
ff, -40 C, res and cap wcs     50      1.0       -19.61     0.792   47.62
=============================  ======  ========  =========  ======  ======

The slow transistors pull more as they warm, and the excess follows the core nFETs. A copy of the cell whose core nFETs alone run 125 K colder (the kit's ``trise`` instance parameter) pulls -17.0 ppm at ss, 85 C, wcs and 1.0 V, and a copy with only the core pFETs colder -27.3 ppm, against -27.6 ppm drawn. At 85 C the self-biased trip point of the inverters sits near 0.19 V, and the output swings down to about 0.02 V, into the nFET's triode region. The pull does not follow the current: 10 % more tail current raises the amplitude by 9 % and leaves the pull at -27.6 ppm. The largest designed part of the pull is the damping capacitor's Miller current, about 30 ppm a pF.

Three attempts were made at ss, 85 C, res and cap wcs, 1.0 V and 2.0 pF. Each ran the steady bench on a copy of ``build/netlist/xtal32k.spice`` edited as the table says (``RUN_DECK_CORNERS=benches/pulling_corners.toml benches/run_deck.sh steady ss_hot_res_wcs_cap_wcs 1.0 COPY board=2p``), the loop bench at fast_hot 0.75 V and the modes bench at the locked corners and at the crossings of ``benches/crossings.toml`` with a 0.5 pF board. The gm margin scales MPT and MPTB together.

.. list-table::
   :header-rows: 1
   :widths: 28 16 56

   * - Change
     - Pull ppm
     - What it breaks
   * - Damping of 0.45 pF with 300 kOhm of rppd in series, boost load 300 kOhm
     - -22.2
     - A fast root grows at the drawn gm at ss, -40 C, cap_bcs, 1.0 V and 0.5 pF (8.4e4 1/s near 370 kHz in run mode), and the gm margin falls to 1.10 to 1.15. Every other damping tried, 0.3 pF to 0.55 pF with 300 kOhm to 900 kOhm in series, lets a fast root grow at that crossing at the drawn gm or at 1.2 times it, and output capacitors of 1 pF to 3 pF in its place let one grow at every point tried.
   * - Each output held above its input by a sink of about 4 nA on each input (an nFET of 0.5/27 um from vbn, off in boost), output load 315 kOhm to keep the loop gain
     - -23.5
     - With the damping above the pull is -19.0 ppm, with that damping's fast root. With the drawn damping slow_cold 0.75 V moves from -19.6 ppm to -20.2 ppm, ss at 27 C reaches only -21.9 ppm, and the boost root at ss, -40 C, res_wcs, cap_bcs, 1.0 V and 0.5 pF grows faster (4.2e3 1/s against 1.8e3 1/s). Ideal sinks of 5 nA and 10 nA on the drawn cell give -21.2 ppm and -18.0 ppm at a loop gain of 2.82 and 1.73.
   * - Loads and core sizes
     - -17.4 to -29.6
     - With 0.4 pF and 300 kOhm of damping, an input load of 500 kOhm gives -17.7 ppm at a loop gain of 2.76, an output load of 240 kOhm -17.4 ppm at 2.51, and core pFETs of 80/0.8 um 0.6 ppm less than 104/0.8 um. Core nFETs of 5/2, 5/3, 3/2 and 2.5/1 um give -28.6, -29.6, -28.6 and -26.4 ppm. A tail 10 % wider leaves the pull at -27.6 ppm and raises the loop gain to 3.46, and it adds 10 % of the tail current, about 130 nA, to the 1.483 uA at fast_hot 1.0 V.

The row is out of reach at these corners with this bias and damping. A change that moves the pull far enough either lets a fast root grow at the cold cap_bcs crossings or takes the loop gain at fast_hot 0.75 V below 3, so the drawn design is kept, and the best figure with every other row held is the drawn one. The design review (section "Review of pulling at the hot corners") keeps the finding.

Running the study
-----------------

You run the study from the top of the repository, after ``make netlists``. Every script imports ``benches/study/study_runner.py``, the runner of the study scripts. It writes variant netlists to ``build/study/netlists/`` and CSV tables to ``build/study/``, runs the benches through ``benches/run_deck.sh`` with each ngspice run on one thread, and fails a run whose log lacks a figure or ends cut short. Each script runs two ngspice runs at a time unless you give ``--workers N``.

=====================================================================  ================================================================
Command                                                                Does
=====================================================================  ================================================================
``python3 benches/study/bias.py [--variants a,b] [--no-loop]``         current of each branch, tail headroom and loop gain of the drawn
                                                                       cell and of its variants at every corner and supply
``python3 benches/study/core_map.py [--tail N ...] [--factor K ...]``  the map of the tail and of one change at a time, into
                                                                       ``build/study/core_map.csv`` (``--name`` for another table)
``python3 benches/study/map_tables.py [NAME ...]``                     the tables of one map run or of several joined
``python3 benches/study/steady_boards.py``                             the steady bench at 0.5 pF and 2.0 pF
``python3 benches/study/startup_ramp.py``                              the start of the reference from a supply ramp
``python3 benches/study/rest.py [--drawn]``                            transients from rest and from charged crystals
``python3 benches/study/extracted_resistors.py``                       the modes and steady benches on the core with its extracted
                                                                       resistor cells, after ``signoff extract``
``make characterise``                                                  rest.py, steady_boards.py, the extraction of the resistor cells,
                                                                       extracted_resistors.py and startup_ramp.py
``python3 tests/run.py test_study``                                    tests of the runner (also ``test_core_map``, ``test_bias``,
                                                                       ``test_rest``, ``test_extracted_resistors``, ``test_startup_ramp``)
=====================================================================  ================================================================

The variants are made by text substitution on ``build/netlist/xtal32k.spice``, so every script takes up a new schematic as soon as you netlist it. A variant that names a device the netlist does not hold, or holds twice, fails before any run.

What was not run
----------------

No growth, takeover or enable bench was run for this study, so the boost ratio is predicted only, the start from rest is shown only over the first milliseconds, and the start of the reference from EN rising is not run here. No mismatch sample of the steady, modes or rcmode bench was run, and the loop gain over mismatch is run at typical only (``make``). The steady bench on the core with its extracted resistor cells was not run, because with ngspice's default solver one run takes about four hours (the xtal32k architecture, section "Margins"). The figures of the resistor cells were made when the cells were drawn and were not made again, because the cells have not changed since. The sweeps of the earlier designs were not run again on this one.
