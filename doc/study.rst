xtal32k study: bias, size and pulling
=====================================

xtal32k closes one loop through two crystals and two self-biased inverters, and the crystal mode it should run in is the antiphase mode at the series resonance fs. This study varies the bias and the size of the two core inverters and reads the small-signal benches loop, negres and roots at every corner, at 0.75 V and 1.0 V, and at 0.9 V for the typical corner. Every figure below is small signal, apart from the transients from rest and the steady state at the end. No growth or takeover transient exists yet, so the row boost_growth is not judged here, only screened.

The bias
--------

The core's bias is a constant-gm reference whose resistor RREF is rppd, mirrored into the shared tail of the two core inverters. Its current rises with absolute temperature, so fast_hot gets more current than it needs while typical and slow_cold keep a large margin of loop gain. The first drawn core drew 1.88 uA at fast_hot 1.0 V. This section describes the first attempt at a bias that holds supply_current, the loop gain and 100 mV of tail headroom at once. All figures are on the schematic. The section "The core with resistive nodes" below was written with the former bias, and its figures were made on it.

Drawn changes, each against the former value:

==================  =====================================  ===========================  =============================================================
Part                Now                                    Before                       Reason
==================  =====================================  ===========================  =============================================================
reference           MNR1 0.5/8 um, MPR2 1/4 um             MNR1 1/4 um, MPR2 4/4 um     the second branch carries a quarter of the first, with the product of the two ratios still 8, which cuts the reference's current by about 40 %
tail                MPT 150/4 um, 37.5 times MPR1          160/4 um, 40 times           the current that a loop gain of about 3.1 needs at fast_hot 0.75 V
core pFET           MP1, MP2 80/1 um in 8 fingers          40/1 um                      25 mV more tail headroom at slow_cold 0.75 V
start-up stack      MST1A to MST1C 0.15/100 um each        0.15/40 um                   13 nA instead of 31 nA of standing current at fast_hot 1.0 V
clock buffer        MPK1, MNK1 0.15/16 um; MPK2 0.3/1 um,  0.15/4 um; 0.6/0.13 um and   the crowbar current while the slow comparator output crosses the first stage, about 50 nA at fast_hot 1.0 V
                    MNK2 0.15/1 um                         0.3/0.13 um
==================  =====================================  ===========================  =============================================================

The operating-point guess of the schematic also holds the clock path (cmp_out at 0.15 V, clk_b at the supply), because with the long first stage Newton otherwise needs gmin stepping at typical and slow_cold.

Current budget
~~~~~~~~~~~~~~

Branch currents at the operating point with the stated crystals and pin loads, from ``python3 benches/study/bias.py --variants drawn``, and the steady average of the whole cell from the steady bench (``make``). The reference is both of its branches, the core is the tail MPT, and the rest is the start-up stack, the clock buffer and leakage.

===========  =====  ==============  =========  ===============  ========  ========  ===============  ==================
Corner       VDD    Reference nA    Core nA    Comparator nA    Start-up  Rest nA   Total op nA      Steady total uA
                                                                nA
===========  =====  ==============  =========  ===============  ========  ========  ===============  ==================
typical      0.75   35.8            985.8      27.7             4.6       2.2       1,056            1.058
typical      1.0    37.9            1,046.7    29.4             11.6      2.7       1,128            1.134
slow_cold    0.75   28.7            788.3      21.9             3.6       1.1       844              0.850
slow_cold    1.0    30.5            849.0      23.7             11.6      1.3       916              0.919
fast_hot     0.75   46.4            1,252.5    35.5             6.0       4.5       1,345            1.355
fast_hot     1.0    49.0            1,329.3    37.7             12.8      5.7       1,435            1.475
===========  =====  ==============  =========  ===============  ========  ========  ===============  ==================

A hand estimate at typical 1.0 V: the reference current is n UT ln(8) / RREF, which with n = 1.5, UT = 25.85 mV and RREF = 2.85 MOhm gives 28.3 nA in the first branch (the operating point has 29.3 nA). The cell then draws 28.3 nA times 1 + 1/4 + 37.5 + 1 for the two branches, the tail and the comparator, which is 1,125 nA, and 12 nA more for the start-up stack, 1,137 nA against the 1,128 nA of the operating point. The slope factor n is the assumption of this estimate. The steady average exceeds the operating point by 6 nA at typical 1.0 V and by 40 nA at fast_hot 1.0 V, which is what is left of the buffer's crowbar current.

Loop gain, headroom and margins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

===========  =====  ============  ============  ==============  ==========
Corner       VDD    Loop gain     Tail          Headroom        Fast root
                    (loop bench)  headroom mV   over vdss mV    first grows
                                                                at gm of
===========  =====  ============  ============  ==============  ==========
typical      0.75   3.59          295           191             1.78 times
typical      1.0    3.90          541           436             1.59 times
slow_cold    0.75   4.18          104           23              above 1.59
slow_cold    1.0    4.57          350           269             1.60 times
fast_hot     0.75   3.10          478           353             1.77 times
fast_hot     1.0    3.36          723           598             1.60 times
===========  =====  ============  ============  ==============  ==========

The loop gain and headroom are from ``benches/study/bias.py``; sign-off gives the same loop gain (``make``: 3.10 at fast_hot 0.75 V to 4.57 at slow_cold 1.0 V, and 3.37 at least over the 20 mismatch samples at typical). The last column is the damping margin with this bias: the tail was widened in 10 um fingers from the drawn 150 um (``python3 benches/study/core_map.py --factor 0 --tail 15 17 19 21 23 25 28 32 --name margin_bias``), and the column gives the core gm, read at the operating point, at which a root other than the crystal ones first grows on any board, over the drawn gm. It was 1.28 to 1.55 times with the former bias. At slow_cold 0.75 V no root grew up to 25 fingers (1.59 times the gm), and the operating point of 28 and 32 fingers needed gmin stepping there. The crossing of design review finding 28 (ss, -40 C, res_wcs and cap_bcs at 1.0 V and 0.5 pF), run by hand as the modes deck of ``benches/run_deck.sh`` with cap_bcs, now has its fastest other root decaying at 2.35e4 /s, where it grew at 2.3e4 /s before.

The narrow part of this design is fast_hot. The loop gain at fast_hot 0.75 V needs about 1.25 uA of core, and at 1.0 V the same mirror gives 6 % more, because the reference's current rises with the supply (35.3 nA to 37.3 nA in its first branch at fast_hot). The row therefore holds with 2 % to spare (1.475 uA) and the loop gain with 3 % (3.10). A reference with less supply dependence, or a core with more gain for its current at 85 C, is the way to a second attempt. The stretch row supply_current_low (0.3 uA at 0.75 V) is missed by far: 0.850 uA to 1.355 uA (``make``).

The nominal figures hold, but the design review of this bias (findings 32 to 38) shows that they do not hold with margin. The kit's mismatch at fast_hot gives up to 1.529 uA in the steady bench and a loop gain of 2.755 at 0.75 V in one of 20 samples. About 12 % of the current at fast_hot is the leakage of the start-up device MST3 into vbp, and without it the tail ratio that holds the loop gain leaves 99.6 mV of headroom at slow_cold 0.75 V. The crossing of ss, 85 C and res_bcs draws 1.535 uA. A second attempt needs a reference whose current rises less with the supply, no leakage from its start-up, and larger reference devices against the spread.

Steady state at the ends of the board
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - Board
     - mode_ok
     - Supply uA
     - Pull ppm
     - Duty %
     - Amplitude at xin1 V
   * - typical
     - 0.75
     - 0.5 pF
     - 1
     - 1.058
     - -6.756
     - 49.58
     - 0.1055
   * - typical
     - 0.75
     - 2 pF
     - 1
     - 1.057
     - -16.72
     - 49.55
     - 0.1028
   * - typical
     - 1.00
     - 0.5 pF
     - 1
     - 1.134
     - -6.114
     - 48.36
     - 0.1126
   * - typical
     - 1.00
     - 2 pF
     - 1
     - 1.134
     - -16.39
     - 48.29
     - 0.1096
   * - slow_cold
     - 0.75
     - 0.5 pF
     - 1
     - 0.8496
     - -9.005
     - 50.51
     - 0.09233
   * - slow_cold
     - 0.75
     - 2 pF
     - 1
     - 0.8495
     - -19.61
     - 50.49
     - 0.09117
   * - slow_cold
     - 1.00
     - 0.5 pF
     - 1
     - 0.9185
     - -8.041
     - 49.28
     - 0.09939
   * - slow_cold
     - 1.00
     - 2 pF
     - 1
     - 0.9185
     - -18.32
     - 49.24
     - 0.09815
   * - fast_hot
     - 0.75
     - 0.5 pF
     - 1
     - 1.355
     - -7.399
     - 46.4
     - 0.1052
   * - fast_hot
     - 0.75
     - 2 pF
     - 1
     - 1.355
     - -16.72
     - 46.36
     - 0.1016
   * - fast_hot
     - 1.00
     - 0.5 pF
     - 1
     - 1.475
     - -6.756
     - 44.83
     - 0.1127
   * - fast_hot
     - 1.00
     - 2 pF
     - 1
     - 1.476
     - -16.39
     - 44.77
     - 0.109

A core with less current has less amplitude (0.09 V to 0.11 V at xin1 instead of 0.11 V to 0.14 V), and the wider core pFETs add gate capacitance on the inputs, so the pull has grown. At slow_cold 0.75 V and 2.0 pF it is -19.61 ppm, within 0.4 ppm of the row, against -16.4 ppm before (``make characterise``, ``benches/study/steady_boards.py``). The row itself is judged at 1.0 pF, where the worst is -12.86 ppm, but this margin at the end of the board range is the weakest figure of the design now. A variant with the former 40/1 um pFET, which would tell the two causes apart, could not be run, because its operating point needs gmin stepping at slow_cold 0.75 V.

Start-up of the reference
~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 benches/study/startup_ramp.py`` ramps VDD from 0 V in 10 us and in 200 us with EN tied to VDD, and judges that the reference has started when vbn is above 50 mV 300 us after the ramp and the supply current is within 10 % of the operating point. It started at every corner and supply, with both ramps; vbn reached 90 % of its final value for the last time between 0.6 us and 24 us after the start of a 10 us ramp, and between 80 us and 140 us of a 200 us ramp. The tests plant a reference held off (MPOFF on VSS), which the script reports as not started. They also found that without the start-up device MST3 the reference still starts from a 10 us ramp at typical 1.0 V, so a ramp alone does not show the start-up at work; that case is a listed miss, and EN rising on a steady supply belongs to the enable bench.

The nfet_widened fault
~~~~~~~~~~~~~~~~~~~~~~

With MN1 at 50/1 um instead of 5/1 um, the operating-point current at fast_hot 1.0 V is 1,436 nA against 1,435 nA (``benches/study/bias.py --variants nfet_widened``), because the tail sets the core current, so the fault does not break the current row on this bias, as the xtal32k architecture's section "Sign-off" foresees for a tail-fed core. The same fault drops the loop gain to 1.22 at fast_hot 1.0 V and 1.15 at 0.75 V, so loop_gain would catch it. The [[fault]] entry comes with the layout.

The core with resistive nodes
-----------------------------

The schematic ``xschem/xtal32k.sch`` now holds both ends of each crystal resistive, as the section "Modes of the loop" of the xtal32k architecture proposes. The sections after this one describe the first schematic, with capacitive nodes, and their figures were made on it.

=====================  ======================================================  ======================================
Part                   Drawn                                                   Value at res_typ and 27 C
=====================  ======================================================  ======================================
core nFET              MN1, MN2, 5/1 um                                        --
core pFET              MP1, MP2, 40/1 um in 8 fingers, sources on vtail        --
tail                   MPT, 160/4 um in 16 fingers, 40 times a reference pFET  1.17 uA of core at typical 0.75 V
reference resistor     RREF, 19 rppd legs of 295.1 um                          2.85 MOhm
feedback               RF1, RF2, 4 rhigh legs of 1,235 um each                 16.0 MOhm
input load             RIN, 4 rppd legs between xin1 and xin2                  600 kOhm
output load            ROUT, 2 rppd legs between xout1 and xout2               300 kOhm
damping                CD1, CD2, cap_cmim 19.95 um square, input to output     0.600 pF
boost load             RDB1, RDB2, 3 rppd legs each, through MNRD 8/0.13 um    900 kOhm
=====================  ======================================================  ======================================

Every leg of rppd is the same 150 kOhm line, and ``tests/test_resistors.py`` holds each netlisted resistor within 1 % of the table's value by an operating point of the kit's models. The pFET is drawn in fingers of 5 um, because the kit's model of a single 40 um finger needed 0.53 V of source-gate voltage at slow_cold and 0.57 uA, against 0.39 V in fingers. The reference resistor moved from rhigh to rppd. With rhigh the core drew 0.69 uA at slow_cold and 2.2 uA at fast_hot, and the gm of fast_hot brought back the fast root at 0.5 pF (``benches/run_deck.sh modes fast_hot 1.0`` with ``board=0.5p``, 1.9e5 /s at 359 kHz). With rppd the gm of the core stays between 33.8 uS and 38.2 uS at every corner (``benches/study/core_map.py``, 16 tail fingers).

The tail has 80 mV of headroom at slow_cold and 0.75 V at the drawn current (``benches/study/core_map.py``), short of the 100 mV that the architecture's section "Modes of the loop" asks for at the boosted current. It has 263 mV at typical 0.75 V and 435 mV at fast_hot 0.75 V.

Map
~~~

``python3 benches/study/core_map.py`` varies the tail by its finger count (6 to 32 fingers of 10 um, the gm axis), and changes one of input load, output load and damping at a time from the drawn point. ``--tail 20 21 --factor 0 --name core_map_fine`` added two finer steps, and ``python3 benches/study/map_tables.py core_map_all`` printed the tables from the two runs joined. Each case ran the loop and roots benches at 1.0 pF and the modes bench at 0.5 pF, 1.0 pF and 2.0 pF. The crystal rate is the least over the boards, the other root the fastest over the boards.

=========  ====  ======  =====  =======  =======  ===========  ===========  =========  ==========
corner     vdd   tail    gm uS  head mV  gain_fs  crystal 1/s  other 1/s    other kHz  f_pred ppm
=========  ====  ======  =====  =======  =======  ===========  ===========  =========  ==========
typical    0.75  11      23.9   287      2.74     31.7         -3.23e4      0          -41.1
typical    0.75  16      33.8   263      4.35     57.3         -3.23e4      0          -40.9
typical    0.75  26      52.2   229      7.54     98.8         2.72e5       308        -10.3
typical    1.0   16      35.6   509      4.66     61.8         -3.23e4      0          -39.4
typical    1.0   22      47.4   487      6.68     89.1         6.77e4       308        -21.1
slow_cold  0.75  11      24.8   98.4     3.18     44.1         -2.18e4      0          -59.0
slow_cold  0.75  16      34.8   79.7     4.95     76.6         -2.17e4      0          -56.4
slow_cold  0.75  22      45.6   64.1     6.92     109          8.34e3       271        -34.0
slow_cold  1.0   16      37.5   325      5.44     85.0         -2.17e4      0          -52.4
slow_cold  1.0   21      48.0   311      7.38     116          4.46e4       268        -28.0
fast_hot   0.75  13      30.1   452      3.09     32.3         -4.90e4      0          -28.4
fast_hot   0.75  16      36.3   435      4.00     44.4         -4.94e4      0          -26.9
fast_hot   0.75  22      48.3   409      5.81     65.9         7.35e4       358        -15.9
fast_hot   1.0   16      38.2   681      4.27     47.9         -4.95e4      0          -25.8
fast_hot   1.0   21      48.7   658      5.87     66.4         7.33e4       354        -15.9
=========  ====  ======  =====  =======  =======  ===========  ===========  =========  ==========

One change at a time, at the drawn tail of 16 fingers. The damping margin is the gm at which a root other than the crystal ones first grows, over the drawn gm of the same corner.

====================  ==============  ================  =====================  ================  ==============
change                gain_fs         crystal 1/s       other 1/s              f_pred ppm        damping margin
====================  ==============  ================  =====================  ================  ==============
drawn                 4.00 to 5.44    44.4 to 85.0      -4.95e4 to -2.17e4     -56.4 to -25.8    1.28 to 1.55
input load open       8.29 to 11.2    437 to 986        1.85e5 to 3.49e5       -383 to +2,148    below 1
input load 1.2 MOhm   5.45 to 7.39    89.5 to 174       up to 1.01e4           -108 to -43.9     1 to 1.17
input load 400 kOhm   3.12 to 4.25    27.0 to 52.7      decays                 -37.3 to -17.8    1.54 to 1.85
output load 600 kOhm  6.74 to 9.15    88.0 to 172       1.49e5 to 3.16e5       -26.0 to +1.58    below 1
output load 150 kOhm  2.03 to 2.80    14.6 to 31.2      decays                 -36.8 to -16.8    none grows
damping 0 pF          4.01 to 5.46    44.5 to 80.4      3.04e6 to 7.97e6       +13.3 to +81.0    below 1
damping 0.3 pF        4.01 to 5.46    45.1 to 85.2      5.61e5 to 1.01e6       -6.82 to +16.6    below 1
damping 1 pF          3.98 to 5.38    42.4 to 75.7      decays                 -137 to -52.9     none grows
====================  ==============  ================  =====================  ================  ==============

The window of the drawn loads and damping is narrow in gm. The loop gain of 3 needs about 13 fingers at fast_hot (0.81 times the drawn gm), and a root near 300 kHz grows from 21 or 22 fingers (1.28 to 1.33 times the drawn gm, 1.55 at typical 0.75 V), at every corner alike, because the constant-gm bias gives every corner nearly the same gm. The probe in the same section of the architecture saw that root at 1.3 times its gm at slow_cold. A heavier input load (400 kOhm) widens the margin to 1.54 but leaves a loop gain of 3.12 at fast_hot 0.75 V. More damping (1 pF) removes the fast root at every tail but moves the small-signal root to -137 ppm. The small-signal pulling falls with gm and rises again where the fast root appears.

Steady state
~~~~~~~~~~~~

Made by ``make`` (sign-off of the schematic) at 1.0 pF, and by ``python3 benches/study/steady_boards.py --workers 6`` at 0.5 pF and 2.0 pF, the steady bench at every corner and supply. The crystal mode holds at all 18 points, and nothing above 100 kHz reaches 0.1 mV.

=========  ====  ======  =======  ========  ======  ======  =======  ============
corner     vdd   board   mode_ok  pull ppm  idd uA  duty %  xin1 V   hf_amp_v mV
=========  ====  ======  =======  ========  ======  ======  =======  ============
typical    0.75  0.5 pF  1        -4.51     1.28    49.7    0.128    0.075
typical    0.75  2.0 pF  1        -15.8     1.28    49.6    0.124    0.056
typical    1.0   0.5 pF  1        -3.87     1.38    49.2    0.135    0.090
typical    1.0   2.0 pF  1        -16.1     1.38    49.0    0.131    0.064
slow_cold  0.75  0.5 pF  1        -6.11     1.02    50.1    0.111    0.076
slow_cold  0.75  2.0 pF  1        -16.4     1.02    50.1    0.110    0.055
slow_cold  1.0   0.5 pF  1        -5.47     1.11    49.6    0.119    0.092
slow_cold  1.0   2.0 pF  1        -15.4     1.11    49.5    0.117    0.064
fast_hot   0.75  0.5 pF  1        -5.47     1.70    48.3    0.135    0.072
fast_hot   0.75  2.0 pF  1        -15.4     1.70    48.0    0.130    0.053
fast_hot   1.0   0.5 pF  1        -5.15     1.88    47.6    0.142    0.087
fast_hot   1.0   2.0 pF  1        -15.1     1.88    47.3    0.138    0.061
=========  ====  ======  =======  ========  ======  ======  =======  ============

At 1.0 pF the pull lies between -8.04 ppm and -9.97 ppm, and hf_amp_v stays below 0.08 mV (the sign-off table in ``doc/results.md``). The pull follows the board by -6.6 ppm to -8.1 ppm a pF, close to the -7.4 ppm a pF that the architecture gives for a capacitor across the output load, and the board range of 0.5 pF to 2.0 pF keeps every point within ±20 ppm with 3.6 ppm to spare at slow_cold 0.75 V and 2.0 pF. The supply current meets 1.5 uA at typical and slow_cold, and misses it at fast_hot 1.0 V with 1.88 uA, because the constant-gm bias draws 1.62 uA of core there against 1.24 uA at typical.

Pulling against amplitude, from the steady bench on the map's netlists of 13 and 19 tail fingers (``benches/run_deck.sh steady CORNER VDD build/study/netlists/map_t13_rin600k_rout300k_cd0.6p.spice``, and t19):

=========  ====  ==================  ==================  ==================
corner     vdd   13 fingers          16 fingers          19 fingers
=========  ====  ==================  ==================  ==================
typical    1.0   0.107 V, -8.68 ppm  0.134 V, -8.04 ppm  0.160 V, -7.72 ppm
slow_cold  0.75  0.088 V, -11.9 ppm  0.111 V, -9.95 ppm  0.133 V, -9.33 ppm
fast_hot   1.0   0.112 V, -9.65 ppm  0.141 V, -8.34 ppm  0.169 V, -7.72 ppm
=========  ====  ==================  ==================  ==================

The amplitude is that of xin1. The pull moves by about 0.5 ppm (typical) to 1 ppm (slow_cold) for each 10 % of amplitude, less than the 3 ppm of the probe in the architecture's section "Modes of the loop". Each ``meas`` time of ngspice carries seven digits, 1 ns at these times, which limits each reading to about ±0.3 ppm over 102 periods. The 16-finger typical run gave -7.85 ppm over 203 periods before the window was shortened.

First attempt on pulling. The row is met on the schematic at 1.0 pF with 9.9 ppm to spare, and at both ends of the board range. What limits it is the node resistance against the pin capacitance: the damping capacitors and the board together set a pull of about -6 ppm at 0.5 pF to -16 ppm at 2.0 pF, and a lower resistance at either end would pull less, but costs loop gain, which fast_hot 0.75 V cannot give up at this current (gain_fs 4.00). The extracted netlist will add the substrate capacitance of the feedback lines, about 0.25 pF at each end, roughly 2 ppm to 4 ppm more.

Boost
~~~~~

BOOST still adds the output load of 900 kOhm through MNRD. On this core it slows the crystal mode, from 44 /s to 86 /s in run mode to 31 /s to 60 /s with BOOST high (roots bench at 1.0 pF), and no root other than the crystal ones grows with BOOST high at any corner, supply or board (modes bench). The boost_mode_growth row is therefore met, and boost_growth, judged by its predicted ratio of about 1.45, is not. Opening the input load instead raises the crystal rate ten times but lets a root near 60 kHz to 110 kHz grow, as the map's row "input load open" shows.

The stretch row rc_mode_from_enable reads 1 at typical 1.0 V and 0.5 pF and at slow_cold 1.0 V and 0.5 pF and 1 pF (``make``), although no root of the settled loop grows there. The design review (finding 30) traced it to the kick of the starting bias, which the bench reads as growth.

What this core leaves open: the supply current at fast_hot (the bias), the 100 mV of tail headroom at slow_cold 0.75 V (80 mV today), a boost that speeds the start, the start from rest, and the layout of the whole oscillator. No mismatch sample of the steady or modes bench was run, and the loop gain over 20 mismatch samples is 4.12 at least (``make``).

The resistor cells
~~~~~~~~~~~~~~~~~~

The 16 MOhm feedback resistor and the two differential loads are drawn as cells of the library's serpentine procedure, ``xtal::rhigh_serpentine``: legs of 0.5 um line at a space of 0.36 um, joined in series by Metal1 at alternate ends, one dummy leg at each side tied to vss, and a p-tap ring. The core's schematic keeps its resistors in a few long legs, which simulate faster; ``tests/test_resistor_cells.py`` holds each cell's value to its part of the core within 1 %. Each cell is clean in the kit's DRC and matches its schematic in LVS (``signoff run signoff/xtal32k.toml --only drc,lvs,pex``, which gives the areas below).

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

The extracted resistance is the netlist of ``signoff extract`` in ngspice at res_typ and 27 C, with 0.1 V across the cell. The hand figure is the count of legs times the sheet resistance over the effective width, plus the end resistance rzspec / w at both ends of each leg, from the kit's model cards: 1,360 Ohm a square on 0.42 um and 160 Ohm an end for rhigh (finding 24 of the xtal32k architecture's review), 260 Ohm a square on 0.512 um and 70 Ohm an end for rppd. The two agree within 0.04 %; the rest is the Metal1 between the legs. The extracted capacitance is the sum of every capacitor of the extracted netlist. The hand figure takes Magic's poly values of the kit, 87.433 aF a um2 of area and 44.537 aF a um of edge, on every edge of every leg with the dummies; it is 15 % above Magic's, which shields the facing edges of two legs 0.36 um apart and puts about 172 fF of the rhigh cell's capacitance between the legs instead. The same figures are held by the tests (2 % on the resistance, 25 % on the capacitance).

How the legs are extracted. For LVS the legs are merged in series and compared with the schematic, which draws every leg. In the netlist that sign-off simulates nothing is merged: each leg is its own kit resistor, with ``postsim=1``, joined to the next by its extracted Metal1. Magic puts the capacitance of each resistor body (564.1 fF in the rhigh cell, 148.7 fF and 83.6 fF in the loads) on a node of its own, tied to ground through 1e15 Ohm, so it loads nothing. What loads the line is the kit model's own capacitance, which ``postsim=1`` lowers only a little: both ends of the extracted rhigh cell driven together see 465 fF at 100 Hz, against 470 fF for the schematic's four legs of 1,235 um (an AC run of the kit's model at res_typ, 27 C). The extracted netlist therefore carries about 80 % of Magic's own figure for the line.

What the line capacitance does to the loop, from ``python3 benches/study/extracted_resistors.py`` (modes bench at 1.0 pF of board and steady bench, at every corner and supply). Three netlists of the core: the schematic; "cells", with the feedback resistors and the loads replaced by the extracted cells; and "bodies", the schematic with Magic's body capacitance added on the nodes of the legs, half a leg's share at each end. "Bodies" counts the line about twice (the model's and Magic's), so it bounds the effect from above.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - Crystal root 1/s, schematic / cells / bodies
     - Crystal root ppm, schematic / cells / bodies
     - Fastest other root decays 1/s, schematic / bodies
     - Steady pull ppm, schematic
     - Steady pull ppm, bodies
     - Steady amplitude at xin1 V, bodies
   * - typical
     - 0.75
     - 58.3 / 58.4 / 58.8
     - -41.7 / -41.1 / -42.9
     - 32,844 / 34,372
     - -8.36
     - -9.33
     - 0.126
   * - typical
     - 1.0
     - 62.7 / 62.8 / 63.3
     - -40.2 / -39.5 / -41.0
     - 32,842 / 34,367
     - -8.04
     - -9.33
     - 0.133
   * - slow_cold
     - 0.75
     - 78.1 / 78.2 / 79.3
     - -57.5 / -56.5 / -60.0
     - 22,037 / 23,066
     - -9.97
     - -11.25
     - 0.110
   * - slow_cold
     - 1.0
     - 86.3 / 86.4 / 87.7
     - -53.6 / -52.5 / -55.5
     - 22,026 / 23,049
     - -9.33
     - -10.93
     - 0.118
   * - fast_hot
     - 0.75
     - 45.0 / 45.1 / 45.2
     - -27.5 / -27.1 / -28.0
     - 50,836 / 53,000
     - -8.68
     - -9.97
     - 0.133
   * - fast_hot
     - 1.0
     - 48.3 / 48.4 / 48.6
     - -26.4 / -25.9 / -26.7
     - 50,895 / 53,077
     - -8.36
     - -9.33
     - 0.141

The extracted cells leave the loop as it is on the schematic: the crystal root moves by 0.1 /s and 0.4 ppm to 1.1 ppm, the fastest other root by 0.2 %. Even twice the line capacitance moves the steady pull by 1.0 ppm to 1.6 ppm more negative (worst -11.25 ppm at slow_cold 0.75 V, against 20 ppm), raises the crystal growth by 0.4 % to 1.6 % and damps the fastest other root 4 % to 5 % more. The supply current and the fast-mode amplitude do not change. The steady runs of the cells netlist are left out of the table because of their time, below; the pulls quote the 1 ns steps of ``meas``, about 0.3 ppm.

Time. On this machine, with four runs at a time, a steady run took 301 s to 326 s on the schematic and on "bodies", and a modes run 3 s. With the extracted cells a modes run took 31 s to 33 s, and a steady run stopped at the 900 s limit that ``benches/run_deck.sh`` then set. Its deck at typical 1.0 V, run by hand in ngspice on an otherwise idle machine, went through 0.19 ms of the second 2 ms search run in 120 s, so each of the eight search runs takes about 21 minutes against about 25 s on the schematic, and the whole run about four hours; it was stopped there. The extracted netlist of the whole oscillator would hold 2 times 76 rhigh legs, 27 rppd legs in the loads and the reference and boost legs besides, so finding 10 of the xtal32k architecture's review stands: sign-off on the whole layout needs the series legs merged and given through ``extracted = "path"``, with Magic's capacitance kept on the merged line, as "bodies" does here.

The first schematic
-------------------

The first schematic, which the rows were judged on until the core with resistive nodes replaced it, is described here. Both core inverters (nFET 1/1 um, pFET 8/1 um) have their pFET sources on one shared node, vtail. A pFET mirror (MPT, 40/4 um in four fingers, ten times the reference pFETs) feeds that node from a constant-gm reference, a beta multiplier whose current rises with temperature and falls with the rhigh sheet resistance, so that the transconductance of the core stays nearly constant. The antiphase crystal mode draws opposite currents from the two inverters, so vtail is an AC ground for it, while the in-phase mode is degenerated by the tail. A 4 MΩ rhigh resistor (RDA, 1,352 um) joins xout1 and xout2. It carries no DC current, because both outputs sit at the same bias, and it loads the antiphase mode only. BOOST closes an nFET switch (MNRD, 8/0.13 um) between two more rhigh resistors (RDB1 and RDB2, 150 um each), which puts about 1 MΩ more differential load in parallel with RDA. BOOST adds no current.

Three earlier versions were run on the same benches and dropped.

1. Without any differential load, and with a 2/4 um mirror, the loop gain at fs came out at -5.2 (phase 170°) at typical 0.9 V, and the fastest root was the in-phase mode at +1,170 ppm (``benches/run_deck.sh loop typical 0.9`` and ``roots`` on the first schematic).
2. With a 2 MΩ load but the 0.5/2 um and 1/2 um core, the mirror was left with 17 mV of headroom at slow_cold 0.75 V, and there the antiphase root decayed at -3.2 /s with the in-phase mode leading (``signoff sim signoff/xtal32k.toml roots --schematic --samples 0``). The wider 8/1 um pFET lowers the source-gate voltage of the core, which gives the mirror its headroom back.
3. With a 2 MΩ load, the 1/1 um and 8/1 um core and a boost that added 20/4 um of mirror current to vtail, every loop row was met, but the boost made the crystal mode grow more slowly, with a predicted ratio of time constants of 0.99 to 1.43. The sweeps of designs 1 to 3 below were made on this version, and they show why a boost made of current cannot work. The load sweep at the end of this document led to the present boost.

The committed design gives the figures below. The loop and roots figures were made by ``signoff sim signoff/xtal32k.toml loop --schematic --samples 0`` and ``signoff sim signoff/xtal32k.toml roots --schematic --samples 0``. The supply current is the operating-point current of the cell with the stated crystals and pin loads, from ``python3 benches/study/sweep.py current``. It is the same with BOOST high, because the boost switch carries no DC current.

=========  ====  =======  ============  =============  =========  ==========  ===========  ========  =====  ======
corner     vdd   gain_fs  phase_fs_deg  gain_fs_boost  sigma 1/s  f_pred ppm  sigma boost  mode deg  ratio  idd nA
=========  ====  =======  ============  =============  =========  ==========  ===========  ========  =====  ======
typical    0.75  19.7     45.7          5.13           55.3       1376        257          179.2     0.22   402
typical    1.0   20.2     46.5          5.46           55.0       1368        227          179.3     0.24   442
slow_cold  0.75  13.2     64.6          6.83           23.4       1396        85.2         178.0     0.27   233
slow_cold  1.0   9.55     70.8          7.10           24.3       1384        85.5         178.2     0.28   275
fast_hot   0.75  23.0     26.4          4.44           97.7       1272        313          179.95    0.31   730
fast_hot   1.0   24.0     27.3          4.70           96.3       1266        294          179.95    0.33   785
=========  ====  =======  ============  =============  =========  ==========  ===========  ========  =====  ======

The ratio is the predicted τ_boost/τ_run, σ_run/σ_boost from the two roots. The 20 mismatch samples of sign-off at typical give gain_fs of 19.3 to 20.5 at both supplies (``signoff sim signoff/xtal32k.toml loop --schematic``). The loop gain rows are met with a wide margin, the antiphase mode leads at every point, both modes grow, and the predicted boost ratio is 0.22 to 0.33 against the 0.5 of boost_growth. The growth bench, a transient, must still confirm that ratio. The crystal root lies 1,270 ppm to 1,400 ppm above fs, against the ±20 ppm of pulling. The section on the relaxation mode below shows the fault that these small-signal figures hide.

Running the study
-----------------

You run the study from the top of the repository. Each sweep writes its variant netlists to ``build/study/netlists/``, its operating points to ``build/study/op/`` and one CSV table to ``build/study/``. The benches run through ``benches/run_deck.sh`` with two runs at a time, each on one thread.

=================================================================================================  ===================================================
Command                                                                                            Does
=================================================================================================  ===================================================
``python3 benches/study/sweep.py design2``                                                         design 2, ideal tail current, two core sizes
``python3 benches/study/sweep.py design2 --core 0 --tail 90 100 110 140 160 --name design2_fine``  design 2, finer tail steps near the loop gain limit
``python3 benches/study/sweep.py design1``                                                         design 1, plain inverters, W and L sweep
``python3 benches/study/sweep.py design3``                                                         design 3, AC shunt on each output
``python3 benches/study/sweep.py current``                                                         operating-point current of the built cell, run and boost
``python3 benches/study/sweep.py load``                                                            differential loads RDA and RDB of the built cell
``make characterise``, which runs ``python3 benches/study/rest.py``                                transients from rest and from charged crystals
``python3 benches/study/tables.py``                                                                every table, in ``build/study/tables.rst``
``python3 tests/run.py test_study``                                                                tests of the variant writer and the window logic
=================================================================================================  ===================================================

The first sweep freezes ``build/netlist/xtal32k.spice`` as ``build/study/netlists/base.spice``, and every later sweep reads that copy. Delete it when you want the study to take up a new schematic. The frozen copy used for designs 1 to 3 below is the third earlier version (2 MΩ load, current boost), so every variant there keeps that differential load. The load sweep reads ``build/netlist/xtal32k.spice`` itself.

The variants are made by text substitution.

=========  ==========================================================================================================
Design     Change to the base netlist
=========  ==========================================================================================================
2          MPT replaced by an ideal current source at vtail with 1 GΩ in parallel, MPB and MPBS by a VCCS on BOOST that adds (k − 1) times the tail current, for k = 2, 3 and 5; core sizes set to 0.5/2 and 1/2 um (the sizes first drawn for design 2) or to the committed 1/1 and 8/1 um
1          MPT, MPB and MPBS removed, core pFET source and bulk on VDD, pFET width twice the nFET width
3          design 1 at W = 10 um and L = 0.13 um, with a resistor and 1 mF in series from each xout to VSS, so that the output resistance drops and the operating point stays
=========  ==========================================================================================================

The 1 GΩ is close to the output resistance of the real mirror. Without it vtail has no conductance at the first Newton step, and ngspice reports a singular matrix, which the benches reject. The ideal tail is allowed in these study netlists only.

The transconductance gm of one core inverter is gm_n + gm_p of MN1 and MP1, read from the model's operating-point output (``@n.xdut.xmn1.nsg13_lv_nmos[gm]`` and the same for ``xmp1``) in a separate ``.op`` deck with the same corner libraries, pin loads and supply as the benches. The output resistance is 1/(gds_n + gds_p) from the same deck. ``idd nA`` is the operating-point supply current of the whole cell, including the constant-gm reference and the CLK comparator, which stay in every variant and draw about 165 nA at typical 0.9 V and about 80 nA at slow_cold 0.75 V. The boost ratio is τ_boost/τ_run = σ_run/σ_boost from the two crystal roots of one roots run. A case whose run failed is marked ``failed`` and is left out of every window and floor.

Design 2: shared tail at an ideal current
-----------------------------------------

Made by ``python3 benches/study/sweep.py design2``, ``python3 benches/study/sweep.py design2 --core 0 --tail 90 100 110 140 160 --name design2_fine`` and ``python3 benches/study/tables.py``.

=========  ====  ============  ================  ============  ================  ============  ============  ============
corner     vdd   best gain_fs  at                tau floor ms  at                window x2 uS  window x3 uS  window x5 uS
=========  ====  ============  ================  ============  ================  ============  ============  ============
typical    0.75  20.4          0.5/2 1/2 800 nA  5.92          0.5/2 1/2 120 nA  empty         empty         empty
typical    0.9   20.4          0.5/2 1/2 800 nA  5.9           0.5/2 1/2 120 nA  empty         empty         empty
typical    1.0   20.4          0.5/2 1/2 800 nA  6.18          0.5/2 1/2 110 nA  empty         empty         empty
slow_cold  0.75  33            0.5/2 1/2 800 nA  32.6          0.5/2 1/2 800 nA  2.6 to 3.11   2.6 to 3.11   2.6 to 3.11
slow_cold  1.0   22.4          0.5/2 1/2 400 nA  32            0.5/2 1/2 400 nA  2.61 to 3.12  2.61 to 3.12  2.61 to 3.12
fast_hot   0.75  10.8          0.5/2 1/2 800 nA  1.67          0.5/2 1/2 200 nA  empty         empty         empty
fast_hot   1.0   10.8          0.5/2 1/2 800 nA  1.68          0.5/2 1/2 200 nA  empty         empty         empty
=========  ====  ============  ================  ============  ================  ============  ============  ============

Made by ``python3 benches/study/sweep.py design2``, ``python3 benches/study/sweep.py design2 --core 0 --tail 90 100 110 140 160 --name design2_fine`` and ``python3 benches/study/tables.py``.

=========  ====  ============  ==============  ============  ==============  ============  ============  ============
corner     vdd   best gain_fs  at              tau floor ms  at              window x2 uS  window x3 uS  window x5 uS
=========  ====  ============  ==============  ============  ==============  ============  ============  ============
typical    0.75  34.8          1/1 8/1 800 nA  7.22          1/1 8/1 120 nA  empty         empty         empty
typical    0.9   34.8          1/1 8/1 800 nA  7.22          1/1 8/1 120 nA  empty         empty         empty
typical    1.0   34.8          1/1 8/1 800 nA  7.23          1/1 8/1 120 nA  empty         empty         empty
slow_cold  0.75  38.6          1/1 8/1 800 nA  32.5          1/1 8/1 400 nA  3.16 to 3.16  2.01 to 3.16  2.01 to 3.16
slow_cold  1.0   38.7          1/1 8/1 800 nA  31.7          1/1 8/1 200 nA  empty         2.02 to 2.02  2.02 to 2.02
fast_hot   0.75  19.9          1/1 8/1 800 nA  2.67          1/1 8/1 200 nA  empty         empty         empty
fast_hot   1.0   19.9          1/1 8/1 800 nA  2.69          1/1 8/1 200 nA  empty         empty         empty
=========  ====  ============  ==============  ============  ==============  ============  ============  ============

The window is the range of gm per inverter at which gain_fs ≥ 3 and τ_boost/τ_run ≤ 0.5 hold together, with boost taken as 2, 3 or 5 times the run tail current. It is empty at the typical and fast_hot corners for both core sizes and every boost factor. It is 2.6 uS to 3.1 uS at slow_cold with the 0.5/2 core (80 nA to 100 nA) and 2.0 uS to 3.2 uS with the 1/1 core. At 80 nA and 90 nA the leading mode there is the in-phase one.

The window is empty because the growth rate of the crystal root peaks just where the loop gain at fs first exceeds 3. In the table below, gain_fs passes 3 between 80 nA and 90 nA, the antiphase root appears far above fs and grows fastest at 110 nA to 120 nA (τ about 6 ms), and every further increase of current slows it. A boost that raises the tail current therefore lengthens τ by 1.1 to 2.5 times at typical, and by up to 4.9 times at fast_hot. Below 80 nA the fastest root is the in-phase mode at +920 ppm to +1,230 ppm, which grows slowly or decays, and there gain_fs is below 3.

Made by ``python3 benches/study/sweep.py design2``, ``python3 benches/study/sweep.py design2 --core 0 --tail 90 100 110 140 160 --name design2_fine`` and ``python3 benches/study/tables.py``.

================  =======  ======  =====  =========  =======  ============  ================  ==========  ==============  ============  ========  ========  ========  ======
case              core_na  idd_na  gm_us  rout_kohm  gain_fs  phase_fs_deg  sigma_pred_per_s  f_pred_ppm  mode_phase_deg  pull_est_ppm  ratio_x2  ratio_x3  ratio_x5  run
================  =======  ======  =====  =========  =======  ============  ================  ==========  ==============  ============  ========  ========  ========  ======
0.5/2 1/2 10 nA   10.1     175     0.319  2.06e+05   0.0492   -39.5         -14.3             921         4.86e-07        764           --        --        --
0.5/2 1/2 20 nA   20.1     185     0.609  1.08e+05   0.123    -48.4         -3.68             975         1.89e-06        736           --        --        --        failed
0.5/2 1/2 30 nA   30.1     195     0.883  72961      0.232    -57.7         --                --          --              704           --        --        --        failed
0.5/2 1/2 50 nA   50       215     1.39   44986      0.795    -54.2         4.55              1134        2.61e-06        892           --        0.0324    0.0479    failed
0.5/2 1/2 80 nA   80       245     2.09   29234      2.62     -36           -1.95             1227        2.04e-06        2354          --        --        --
0.5/2 1/2 90 nA   90       255     2.3    26313      3.31     -30.4         --                --          --              2214          --        --        --        failed
0.5/2 1/2 100 nA  100      265     2.51   23974      3.97     -25.5         --                --          --              2069          --        --        --        failed
0.5/2 1/2 110 nA  110      275     2.71   22058      4.57     -21.2         160               4015        179             1957          1.56      1.94      2.31
0.5/2 1/2 120 nA  120      285     2.91   20459      5.12     -17.5         170               3220        179             1872          1.74      2.13      2.5
0.5/2 1/2 140 nA  140      305     3.29   17938      6.08     -11.7         150               2495        179             1758          1.68      1.99      2.29
0.5/2 1/2 160 nA  160      325     3.65   16040      6.9      -7.28         132               2166        179             1686          1.58      1.83      2.07
0.5/2 1/2 200 nA  200      365     4.33   13363      8.27     -1.29         110               1859        178             1601          1.43      1.62      1.8
0.5/2 1/2 400 nA  400      565     7.16   7852       13.2     9.84          76.6              1502        179             1470          1.2       1.29      1.37
0.5/2 1/2 800 nA  800      965     11.4   4858       20.4     15.2          63.6              1382        179             1415          1.11      1.16      1.2
================  =======  ======  =====  =========  =======  ============  ================  ==========  ==============  ============  ========  ========  ========  ======

The roots bench fails at 90 nA and 100 nA, because the antiphase root lies beyond its sweep of ±5,000 ppm. The shortest τ found is 5.9 ms at typical, 32 ms at slow_cold and 1.7 ms at fast_hot (root at +140 ppm to +160 ppm, gain_fs 3.2). The floor at slow_cold matches the 34 ms of the linear model in the architecture. At fast_hot and typical the root near the gain limit grows faster than that model allowed, so the floor is not a fixed figure per corner.

From about 100 nA (typical and slow_cold) and 140 nA (fast_hot) upward the antiphase mode leads, so the shared tail does what it was meant to do. It does so only in part, because the tail removes the pFET transconductance from the in-phase mode and leaves the nFET in place.

Design 1: plain self-biased inverters
-------------------------------------

The table gives, for every size, the worst figure over the seven points. The tau ratio is τ at the next larger width (about twice) over τ at this width, roughly the ratio that a parallel boost leg of the same size would give.

Made by ``python3 benches/study/sweep.py design1`` and ``python3 benches/study/tables.py``.

====  ====  =============  ==============  ===============  ==============  ==============  ===================  =====================  ============
W um  L um  least gain_fs  at              worst tau ratio  at              longest tau ms  idd nA fast_hot 1.0  idd nA slow_cold 0.75  f_pred ppm
====  ====  =============  ==============  ===============  ==============  ==============  ===================  =====================  ============
0.15  0.13  -0.0258        slow_cold 0.75  one decays       slow_cold 0.75  decays          8951                 75.8                   1211 to 2638
0.3   0.13  -0.0132        slow_cold 0.75  one decays       slow_cold 0.75  decays          12195                75.9                   1207 to 1731
0.6   0.13  3.29e-04       slow_cold 0.75  one decays       slow_cold 0.75  decays          23913                80                     1203 to 1425
1.25  0.13  -0.0269        slow_cold 0.75  2.06             slow_cold 0.75  82              51836                89.6                   1054 to 1337
2.5   0.13  0.936          slow_cold 0.75  1.02             typical 0.75    169             1.09e+05             111                    1202 to 1323
5     0.13  6.48           slow_cold 0.75  one decays       slow_cold 0.75  96.9            2.31e+05             163                    1205 to 2050
10    0.13  5.18           slow_cold 0.75  --               --              decays          3.63e+05             155                    1211 to 1328
0.15  0.5   0.0923         slow_cold 0.75  one decays       slow_cold 0.75  56.1            5797                 102                    1168 to 1428
0.3   0.5   3.61           slow_cold 0.75  one decays       slow_cold 0.75  decays          9309                 134                    1203 to 1344
0.6   0.5   11.2           slow_cold 0.75  1.05             typical 0.75    33.7            16660                204                    1194 to 1616
1.25  0.5   26.3           slow_cold 0.75  1.04             slow_cold 0.75  33              32878                372                    1190 to 1394
2.5   0.5   58.4           slow_cold 0.75  1.02             slow_cold 0.75  32.9            65093                756                    1190 to 1329
5     0.5   133            slow_cold 0.75  0.996            slow_cold 0.75  33              1.33e+05             1746                   1193 to 1307
10    0.5   200            slow_cold 0.75  --               --              32.9            2.45e+05             2618                   1200 to 1308
0.15  2     0.108          slow_cold 0.75  141              slow_cold 0.75  55.3            2063                 108                    1174 to 2122
0.3   2     3.1            slow_cold 0.75  1.3              fast_hot 0.75   7818            3251                 141                    1249 to 1537
0.6   2     9.56           slow_cold 0.75  1.15             fast_hot 0.75   41.3            5591                 207                    1215 to 1700
1.25  2     21.5           slow_cold 0.75  1.07             fast_hot 0.75   34              10685                361                    1198 to 1423
2.5   2     45.8           slow_cold 0.75  1.03             fast_hot 0.75   34.2            20746                703                    1192 to 1341
5     2     101            slow_cold 0.75  0.997            slow_cold 0.75  34              41836                1542                   1193 to 1312
10    2     203            slow_cold 0.75  --               --              33.6            83200                3202                   1202 to 1308
====  ====  =============  ==============  ===============  ==============  ==============  ===================  =====================  ============

The smallest size that meets gain_fs ≥ 3 with a growing crystal mode at all seven points is W = 0.3 um, L = 2 um, with 3.3 uA of operating-point current at fast_hot 1.0 V and τ of 7.8 s at slow_cold 0.75 V, just above its start. W = 0.3 um at L = 0.5 um meets the gain but decays at slow_cold 0.75 V. No size has a worst tau ratio below 0.99, so boost_growth fails for design 1 as it does for design 2. From W = 0.6 um up, the longest τ is 33 ms to 41 ms. Four short-channel sizes (L = 0.13 um) decay at slow_cold 0.75 V, where their operating point holds only 1 nA to 74 nA of core current.

Pulling against supply current
------------------------------

Made by ``python3 benches/study/sweep.py design2``, ``python3 benches/study/sweep.py design2 --core 0 --tail 90 100 110 140 160 --name design2_fine`` and ``python3 benches/study/tables.py``, with design 1 from ``python3 benches/study/sweep.py design1``.

======  ================  ======  =======  =========  ==========  ========  ============
design  case              idd nA  gain_fs  sigma 1/s  f_pred ppm  mode deg  pull_est ppm
======  ================  ======  =======  =========  ==========  ========  ============
2       0.5/2 1/2 10 nA   175     0.0492   -14.3      921         4.86e-07  764
2       0.5/2 1/2 20 nA   185     0.123    -3.68      975         1.89e-06  736
2       0.5/2 1/2 30 nA   195     0.232    --         --          --        704
2       0.5/2 1/2 50 nA   215     0.795    4.55       1134        2.61e-06  892
2       0.5/2 1/2 80 nA   245     2.62     -1.95      1227        2.04e-06  2354
2       0.5/2 1/2 90 nA   255     3.31     --         --          --        2214
2       0.5/2 1/2 100 nA  265     3.97     --         --          --        2069
2       0.5/2 1/2 110 nA  275     4.57     160        4015        179       1957
2       0.5/2 1/2 120 nA  285     5.12     170        3220        179       1872
2       0.5/2 1/2 140 nA  305     6.08     150        2495        179       1758
2       0.5/2 1/2 160 nA  325     6.9      132        2166        179       1686
2       0.5/2 1/2 200 nA  365     8.27     110        1859        178       1601
2       0.5/2 1/2 400 nA  565     13.2     76.6       1502        179       1470
2       0.5/2 1/2 800 nA  965     20.4     63.6       1382        179       1415
2       1/1 8/1 10 nA     175     0.0539   -14.4      920         6.77e-07  760
2       1/1 8/1 20 nA     185     0.134    -3.77      976         1.69e-06  728
2       1/1 8/1 30 nA     195     0.269    1.95       1037        2.26e-06  691
2       1/1 8/1 50 nA     215     1.07     2.65       1144        2.43e-06  1219
2       1/1 8/1 80 nA     245     3.76     --         --          --        2114
2       1/1 8/1 120 nA    285     7.05     138        2261        179       1691
2       1/1 8/1 200 nA    365     11.3     88.5       1620        179       1505
2       1/1 8/1 400 nA    565     19.8     65.7       1401        179       1412
2       1/1 8/1 800 nA    965     34.8     57.1       1325        179       1374
1       W 0.15 L 2        796     10.3     79.7       1537        179       1511
1       W 0.3 L 2         1281    19.2     62.7       1374        179       1424
1       W 0.6 L 2         2238    36.3     55.2       1309        180       1385
1       W 1.25 L 2        4342    72.2     51.6       1279        180       1364
1       W 2.5 L 2         8585    139      50.2       1267        180       1355
1       W 5 L 2           17757   262      49.9       1266        180       1351
1       W 10 L 2          35753   455      50.5       1274        180       1349
======  ================  ======  =======  =========  ==========  ========  ============

No case with a growing crystal mode comes within ±20 ppm in either small-signal figure. As the loop gain rises, both f_pred_ppm and pull_est_ppm tend to about +1,350 ppm, which is C1/(2·C0) = 1,346 ppm, the parallel resonance of the stated crystal. The growing roots lie between +960 ppm and +4,040 ppm, apart from design 2 at fast_hot just above the gain limit (−1,940 ppm to +163 ppm, closest +141 ppm) and design 3 with a shunt of 10 kΩ or less (closest −661 ppm, at gain_fs 2.3). pull_est_ppm is never below +690 ppm for a growing case. The measured chip of "Quartz Resonator Based, 0.12 μW, 32768 Hz Oscillator with ±100 ppm Frequency Accuracy" (Section 3) ran 73 ppm above nominal, so the large-signal frequency can lie far from the small-signal root. Only the steady bench can judge the pulling row.

Design 3: loop phase at fs
--------------------------

The screening figure is the loop phase at fs, which must lie within about 0.3° for ±20 ppm. The table takes, at every point, the plain inverter (any size of design 1 and the short-channel sizes up to W = 80 um) and the shunted inverter of design 3 whose phase at fs is closest to 0.

Made by ``python3 benches/study/sweep.py design1``, ``python3 benches/study/sweep.py design3`` and ``python3 benches/study/tables.py``.

=========  ====  ==========  ========  =========  =======  =========  ==========  ===========  ========  =========  ==========
corner     vdd   case        idd nA    rout kOhm  gain_fs  phase deg  f_pred ppm  shunt case   gain_fs   phase deg  f_pred ppm
=========  ====  ==========  ========  =========  =======  =========  ==========  ===========  ========  =========  ==========
typical    0.75  W 10 L 0.5  26503     65.2       399      -0.93      1277        shunt 1000   0.0277    -1.78      577
typical    0.9   W 10 L 0.5  82036     30.4       538      -0.415     1277        shunt 1e+06  211       -1.11      1304
typical    1.0   W 10 L 0.5  1.43e+05  21.8       601      -0.204     1276        shunt 1e+06  229       -0.767     1303
slow_cold  0.75  W 10 L 2    3202      683        203      -1.68      1308        shunt 10000  6.32e-04  -3.94      634
slow_cold  1.0   W 10 L 0.5  61671     36.1       746      -0.122     1306        shunt 1e+06  241       -2.29      1333
fast_hot   0.75  W 10 L 0.5  80252     30.1       349      -0.647     1201        shunt 1e+06  157       -0.987     1214
fast_hot   1.0   W 10 L 0.5  2.45e+05  15.7       443      -0.261     1200        shunt 1e+06  194       -0.57      1211
=========  ====  ==========  ========  =========  =======  =========  ==========  ===========  ========  =========  ==========

A plain inverter reaches an absolute phase of 0.3° or less only at 1.0 V, with W = 10 um and L = 0.5 um (also W = 5 um at fast_hot), at an operating-point current of 62 uA (slow_cold), 143 uA (typical) and 133 uA to 245 uA (fast_hot). At 0.75 V no size reaches it. The short-channel inverters do no better than L = 0.5 um, and above W = 10 um their phase grows again (−4.2° at W = 80 um, typical 0.9 V). The AC shunt of design 3 never brings the phase closer to 0 than −0.57°. Down to 1 kΩ it moves the phase away from 0 (−1.4° to −1.7° at typical) while the loop gain falls to between 0.03 and 8. So the remaining phase does not come from the output resistance alone. Even at a phase of −0.12° the small-signal root stays at about +1,300 ppm, because a loop gain of several hundred moves the root toward the parallel resonance.

Boost by a differential load
----------------------------

Designs 1 to 3 show that more current moves the crystal root away from its fastest growth once gain_fs passes 3. The differential load does the opposite. A lower resistance between xout1 and xout2 lowers the loop gain at fs, and the crystal root grows faster, as long as gain_fs stays well above 3. The run mode therefore takes a light load and the boost a heavy one.

Made by ``python3 benches/study/sweep.py load`` on the committed schematic. The first four rows vary RDA with the boost load as committed, the last rows vary the boost load and its switch with RDA at 1,352 um. Each cell gives the range over the seven points. A first run of the same sweep, before the tail pFETs were widened, led to the committed sizes.

=========================  ===============  ===============  ==============  =============  ======
case                       gain_fs          gain_fs_boost    sigma run 1/s   ratio          failed
=========================  ===============  ===============  ==============  =============  ======
RDA 338 um (1 MΩ)          6.42 to 10.4     2.55 to 4.04     54 to 217       0.10 to 0.83   2
RDA 676 um (2 MΩ)          13.4 to 18.5     3.61 to 5.74     31 to 126       0.18 to 0.36   2
RDA 1,352 um (4 MΩ)        9.55 to 24.0     4.44 to 7.10     23 to 98        0.21 to 0.33   1
RDA 2,704 um (8 MΩ)        -1.61 to 24.5    4.98 to 8.04     20 to 86        0.23 to 0.32   1
RDB 150 um, MNRD 2 um      9.62 to 24.1     4.44 to 12.2     23 to 98        0.23 to 0.54   1
RDB 150 um, MNRD 4 um      9.60 to 24.1     4.44 to 8.28     23 to 98        0.22 to 0.36   0
RDB 150 um, MNRD 8 um      9.55 to 24.0     4.44 to 7.10     23 to 98        0.21 to 0.33   1
RDB 225 um, MNRD 8 um      9.46 to 24.0     6.44 to 10.4     23 to 98        0.40 to 0.47   1
RDB 300 um, MNRD 8 um      9.37 to 24.0     8.13 to 13.0     23 to 98        0.52 to 0.57   1
=========================  ===============  ===============  ==============  =============  ======

The failed column counts points, of seven, whose roots run stopped. The sweep also ran RDB 225 um and 300 um with 2 um and 4 um switches, which are left out of the table and hold the other 4 of its 14 failed points. Each run stopped on a "singular matrix" warning at the operating point of one of the analyses, which ngspice then solved by gmin stepping, and ``benches/run_deck.sh`` rejects every log with that warning. Eight of the 14 failed points are at typical 0.9 V, a supply that sign-off does not run, and the sign-off runs of the committed schematic at the six points of the rows finished without it. The ranges above cover the points that ran.

RDA sets the run mode. At 1 MΩ the in-phase gain falls to 6.4 and the boost can slow the growth (ratio up to 0.83). At 8 MΩ the in-phase gain at fs turns negative at slow_cold, because the rhigh of the wcs corner raises the load further. RDA of 1,352 um sits between the two with margin on both sides. The boost load and its switch set the ratio. A narrow switch does not conduct well at slow_cold 0.75 V, where its gate has only about 0.45 V over its source, and a longer RDB brings the ratio back up toward 0.5. RDB of 150 um with an 8 um switch gives the committed ratio of 0.21 to 0.33.

The relaxation mode
-------------------

Every figure above is small signal and looks only within ±5,000 ppm of fs. A transient of the whole cell with both crystals shows a mode that the roots bench cannot see. Started from rest, the loop settles within a millisecond into an antiphase relaxation mode whose frequency is set by the feedback resistor and the pin capacitance. With each C1 charged to 40 V at t = 0 (about 70 % of the steady amplitude), the 32,768 Hz part of the motional current shows whether the crystal mode takes over.

Made by ``python3 benches/study/rest.py`` on the committed schematic and three variants, 6 ms each. The clock frequency is taken over the last 2 ms and the fs component of the motional current of X1 over the first and the last millisecond. The time step of 0.4 us lowers a frequency by several hundred ppm, so the clock column only tells the modes apart and judges no pulling.

============  =========  ====  ======  ==========  =======  ===========  ==========
case          corner     vdd   seed V  clk ppm     xin1 pp  fs first nA  fs last nA
============  =========  ====  ======  ==========  =======  ===========  ==========
committed     typical    1.0   0       -272,092    0.476    0.25         0.07
committed     typical    1.0   40      -267,060    0.494    22.42        4.45
committed     slow_cold  0.75  0       -642,825    0.524    0.34         0.84
committed     fast_hot   1.0   0       +343,457    0.383    0.32         3.09
committed     fast_hot   1.0   40      -1,778      0.532    31.23        46.69
Rf 4 MΩ       typical    1.0   0       +794,841    0.333    0.08         0.13
Rf 4 MΩ       slow_cold  0.75  40      -2,769      0.371    27.51        23.09
Rf 4 MΩ       fast_hot   1.0   0       +2,343,413  0.276    0.02         0.03
Rf 4 MΩ       fast_hot   1.0   40      +2,195,512  0.324    29.50        37.76
Rf 64 MΩ      typical    1.0   40      -749,669    0.510    26.55        13.53
Rf 64 MΩ      slow_cold  0.75  0       -906,615    0.550    0.48         0.64
Rf 64 MΩ      slow_cold  0.75  40      -888,953    0.556    27.81        18.21
Rf 64 MΩ      fast_hot   1.0   0       -622,203    0.377    0.70         1.76
Rf 64 MΩ      fast_hot   1.0   40      -667,306    0.430    23.24        11.45
RDA 1 MΩ      typical    1.0   0       -56,638     0.212    0.30         0.05
RDA 1 MΩ      slow_cold  0.75  0       -365,482    0.219    0.07         0.00
RDA 1 MΩ      slow_cold  0.75  40      -20,652     0.237    27.11        7.19
RDA 1 MΩ      fast_hot   1.0   0       +563,679    0.191    0.06         0.37
RDA 1 MΩ      fast_hot   1.0   40      -1,600      0.261    28.41        26.31
============  =========  ====  ======  ==========  =======  ===========  ==========

Five of the 24 runs stopped with a time step too small in the kit's antenna diodes of the pin load (committed slow_cold 0.75 V seeded, Rf 4 MΩ typical seeded and slow_cold from rest, Rf 64 MΩ typical from rest, RDA 1 MΩ typical seeded). That is the stall of the kit's diode cards listed in the design review, and it waits for the pin load model without transit time.

The same runs were made again by ``make characterise`` after the operating-point guess was added to the schematic and the deck header was aligned with the one that sign-off writes. Seven of the 24 runs stalled in the kit's diode cards this time, among them committed typical 1.0 V from rest, and ``make characterise`` exits with an error because of them. The 15 runs that completed both times agree with the table above within 0.11 nA in the fs currents and within 300 ppm in the clock column, and every one settles in the same mode.

From rest, every variant settles in a relaxation mode far from fs. With charged crystals the committed design keeps the crystal mode only at fast_hot, where its fs current grows from 31 nA to 47 nA. At typical 1.0 V it falls from 22 nA to 4.5 nA while the relaxation mode runs on. A feedback resistor of 4 MΩ moves the relaxation mode above fs and lets a charged crystal hold at slow_cold, and a heavier differential load holds the crystal mode for a while at every corner, but no variant keeps the crystal mode everywhere and none leaves the relaxation mode from rest. This is the open fault of the design. It makes the takeover row and the start-up from rest the first work of the next step, ahead of the pulling row.

The steady state
----------------

The steady bench holds the committed schematic to the rows supply_current, pulling and duty_cycle. Both crystals are seeded in antiphase, and short runs at a 0.1 us step search the charge on C1 at which the envelope neither grows nor decays. Where a stable charge lies between 10 V and 200 V, a long run starts there, settles for 40 cycles and measures 203 CLK periods at a maximum step of 10 ns.

Made by ``make`` (sign-off of the schematic), the steady bench at every corner and supply. The growth rates are those of the two bracketing searches where no stable charge was found.

=========  ====  =============================  =======  ===============  ========  ======  ======  =======  ========
corner     vdd   steady charge on C1            mode_ok  CLK              pull ppm  idd uA  duty %  xin1 V   xout1 V
=========  ====  =============================  =======  ===============  ========  ======  ======  =======  ========
typical    0.75  none, -219 /s and -109 /s      0        --               --        --      --      --       --
typical    1.0   none, -266 /s and -118 /s      0        --               --        --      --      --       --
slow_cold  0.75  12.0 V                         0        10.9 kHz         --        --      --      --       --
slow_cold  1.0   26.8 V                         0        10.9 kHz         --        --      --      --       --
fast_hot   0.75  62.1 V                         1        fs               -1,203    0.693   49.7    0.252    0.341
fast_hot   1.0   78.3 V                         1        fs               -981      0.787   49.5    0.289    0.392
=========  ====  =============================  =======  ===============  ========  ======  ======  =======  ========

The schematic holds the crystal mode in steady state at fast_hot only. At typical the crystal decays at every charge from 10 V to 200 V, because the loop runs in its relaxation mode. At slow_cold the crystal keeps a small amplitude beside a relaxation mode at 10.9 kHz, so CLK counts 67 periods against 201 of the motional current and the mode check fails. At fast_hot the crystal runs 981 ppm to 1,203 ppm below fs, although the small-signal root of the roots bench lies 1,266 ppm to 1,272 ppm above it. The pins swing by 0.25 V to 0.39 V in amplitude there, far beyond the small-signal range of the core, so the small-signal root is no guide to the steady frequency of this core. The supply current is 0.787 uA at 1.0 V against the 1.5 uA of supply_current, and the duty is within 0.6 % of 50 %, but the pulling is far outside ±20 ppm.

The shorted reference crystal of the bench read -0.331 ppm in every long run. The trapezoidal rule lowers the frequency of a lossless resonator by (ω·h)²/12, which is -0.353 ppm at h = 10 ns, so the two agree to 7 % of the error, and at 20 ns the bench's test deck read -1.456 ppm against -1.41 ppm by the same formula.

The envelope changed by -0.24 % (0.75 V) and -0.13 % (1.0 V) over the window at fast_hot, against the 0.43 % that a fifth of a free ring-down allows. A fixed charge of 60 V, the first form of the bench, left the envelope growing by 13.5 % at fast_hot 1.0 V, because the steady charge there is 78 V and the amplitude settles with a time constant of about 6 ms. That is why the bench searches the charge.

Each long run of the steady bench took about 5 minutes on one core of this machine, and a search that finds no bracket about 20 seconds.

The modes of the loop
---------------------

The roots bench looks only within ±5,000 ppm of fs. The modes bench fits the arm-port impedance from 1 Hz to 1 GHz and finds every root of the loop with both motional arms attached, and the rcmode bench shows the fastest of them in a transient from EN rising. Both ran on the committed schematic at every corner and supply and at 0.5 pF, 1.0 pF and 2.0 pF of board on each pin.

Made by ``make`` (sign-off of the schematic), the modes and rcmode benches. The crystal root is the fastest crystal root in run mode, the RC root the fastest other root. Every RC root in run mode is real. The transient rate is read while the output difference rises from 0.5 mV to 20 mV, and the transient frequency is that of the relaxation that follows.

=========  ====  ======  ==========  ==========  ==========  ==========  ==========  ===========
corner     vdd   board   crystal     crystal     RC root     RC root     transient   transient
                         1/s         ppm         1/s         boost 1/s   1/s         kHz
=========  ====  ======  ==========  ==========  ==========  ==========  ==========  ===========
typical    0.75  0.5 pF  57.7        1305        3.16e6      1.54e6      3.51e6      24.2
typical    0.75  1.0 pF  55.3        1376        1.61e6      3.22e5      1.39e6      21.8
typical    0.75  2.0 pF  32.9        1543        6.30e5      3.17e4      6.33e5      18.3
typical    1.0   0.5 pF  57.1        1301        3.37e6      1.76e6      5.50e6      26.5
typical    1.0   1.0 pF  55.0        1368        1.72e6      5.27e5      1.60e6      22.9
typical    1.0   2.0 pF  34.8        1526        6.80e5      5.47e4      6.72e5      18.6
slow_cold  0.75  0.5 pF  31.1        1337        2.53e6      1.52e6      4.75e6      12.7
slow_cold  0.75  1.0 pF  23.4        1396        1.29e6      5.82e5      7.83e5      11.9
slow_cold  0.75  2.0 pF  20.3        1228        5.21e5      7.99e4      1.61e5      11.2
slow_cold  1.0   0.5 pF  30.9        1330        2.84e6      1.75e6      8.96e6      13.5
slow_cold  1.0   1.0 pF  24.3        1384        1.46e6      6.96e5      1.25e6      12.5
slow_cold  1.0   2.0 pF  18.8        1232        5.94e5      9.82e4      1.57e5      11.5
fast_hot   0.75  0.5 pF  92.6        1204        4.32e6      1.84e6      3.49e6      49.9
fast_hot   0.75  1.0 pF  97.7        1272        2.19e6      3.69e5      1.75e6      42.4
fast_hot   0.75  2.0 pF  100         1459        8.34e5      -8.04e3     7.46e5      32.8
fast_hot   1.0   0.5 pF  91.5        1202        4.58e6      2.12e6      3.91e6      51.2
fast_hot   1.0   1.0 pF  96.3        1266        2.33e6      4.36e5      1.92e6      43.0
fast_hot   1.0   2.0 pF  99.1        1442        8.98e5      2.14e4      7.76e5      33.1
=========  ====  ======  ==========  ==========  ==========  ==========  ==========  ===========

At every point the run mode has a real root that grows at 5e5 /s to 4.6e6 /s, three to five orders of magnitude faster than the crystal root, so the committed schematic leaves its operating point in about a microsecond and relaxes. That is the relaxation seen in the transients from rest and in the steady state above. The root slows as the board capacitance rises, and in boost mode the switched load slows it further, to a decaying root at fast_hot 0.75 V and 2.0 pF only. The crystal root grows at every point, from 18.8 /s to 100 /s, so the row crystal_growth_board is met on the schematic, and its frequency and rate at 1.0 pF equal those of the roots bench to four digits. The relaxation frequency of the transient follows the board from 11 kHz (slow_cold) to 51 kHz (fast_hot), and no root of the small-signal loop sits at that frequency, because the relaxation is a large-signal cycle of a real root.

The transient rate agrees with the root within 25 % at 12 of the 18 points, and within 8 % at typical 1.0 V and 1.0 pF, where ``tests/test_rcmode.py`` holds the two together. The other six are five points at slow_cold, from 0.27 times the root (2.0 pF, 1.0 V) to 3.2 times (0.5 pF, 1.0 V), and typical 1.0 V at 0.5 pF with 1.6 times. The slow_cold case at 0.5 pF and 1.0 V is kept as a listed miss. The transient starts from EN rising, while the reference is still starting, and at slow_cold the rate read between 0.5 mV and 20 mV is not yet that of the small-signal loop; this was not looked into further.

The rcmode bench starts its operating point with the pins at VSS, where EN low holds them. With the cell's own guess of the running bias, the operating point with EN low needed gmin stepping at slow_cold.

Recommendation
--------------

Carry the committed design forward, with its constant-gm tail, RDA of 4 MΩ in run mode and the switched load of about 1 MΩ for boost. It meets the loop gain rows with gain_fs of 9.5 or more, keeps the antiphase mode ahead at every point, predicts a boost ratio of 0.33 or less, and draws 785 nA or less at its operating point at 1.0 V. It does not yet run in the crystal mode from rest, which is the first fault to mend.

From the tail sweep of design 2 (third earlier version), these tail currents met the loop gain row with the antiphase mode leading. The mirror of the third earlier version gave 7.4 uS at typical 0.9 V, slightly above this range (261 nA in the core, 426 nA in the cell, from ``sweep.run_op("typical", 0.9, sweep.FROZEN_NETLIST)`` in Python).

=========  ====  =======  =====  =======  ======  ==========  ======
corner     vdd   tail nA  gm uS  gain_fs  tau ms  f_pred ppm  idd nA
=========  ====  =======  =====  =======  ======  ==========  ======
slow_cold  0.75  120      3.6    14       47      1749        202
typical    0.9   200      4.33   8.27     9.1     1859        365
fast_hot   1.0   400      6.18   6.39     4.7     1416        707
=========  ====  =======  =====  =======  ======  ==========  ======

Rows at risk, with their best figures:

* pulling. No small-signal root of any design comes within ±20 ppm. The closest growing root is +141 ppm from fs, in a fast_hot case just above the gain limit, and the committed design sits at +1,270 ppm to +1,400 ppm. The root tends to C1/(2·C0) above fs, the parallel resonance, because the pin capacitance and C0 leave the crystal a high-impedance port. In steady state the committed design runs -981 ppm to -1,203 ppm from fs at fast_hot, and not in the crystal mode elsewhere (the steady state above).
* boost_growth. Out of reach with a boost made of current, predicted in reach with the switched load (0.22 to 0.33). Only the growth bench can confirm it.
* takeover. The loop runs in a relaxation mode from rest at every corner, and a charged crystal decays at typical, as the section above shows.
* supply_current. The operating-point current is 785 nA at most at 1.0 V. The steady average is 0.787 uA at fast_hot 1.0 V, the only point at 1.0 V where the crystal mode holds.
* loop_gain and loop_gain_mismatch are met on the schematic.

What was not run
----------------

No growth, takeover or enable bench, no mismatch sample of the steady, modes or rcmode bench, no extracted netlist and no check of the nfet_widened fault was run. The real tail mirror was not swept. 22 of 126 design 2 cases and 7 of 35 design2_fine cases hold a failed run. Most failures are the roots bench finding a root outside ±5,000 ppm, or ``benches/run_deck.sh`` rejecting a log that contains "singular matrix" after ngspice had recovered through gmin stepping. Two operating points (1/1 8/1 core, 120 nA, fast_hot) did not converge within 120 s, and the bench runs of that case were stopped after 30 s or more, against about 1 s for a normal run. The design 1 and design 3 sweeps completed without a failed run.
