* Linear two-mode loop with known roots

* Each stated crystal is driven by an ideal negative resistance, rneg_run with
* BOOST low and rneg_boost with BOOST at the supply, and both return through a
* common branch of rcommon in series with ccommon. With R1, L1 and C1 the arm
* values, the characteristic equations are
*   antiphase (arm currents opposite): L1*s^2 + (R1 - rneg)*s + 1/C1 = 0
*   in-phase (arm currents equal):     L1*s^2 + (R1 - rneg + 2*rcommon)*s + 1/C1 + 2/ccommon = 0
* so the antiphase root grows at (rneg - R1)/(2*L1), and the in-phase root at
* (rneg - R1 - 2*rcommon)/(2*L1), about 900 ppm higher in frequency. C0 of
* each crystal is driven by the ideal sources and does not load the arms.
.param rneg_run = 724.1k
.param rneg_boost = 1.533e6
.param rcommon = 539.3k
.param ccommon = 3.9p
.param seed1 = 1
.param seed2 = -1

Vsupply vdd 0 dc {vdd}
Vboost boost 0 dc 0
Xcrystal1 drive1 common crystal_seeded v0={seed1}
Xcrystal2 drive2 common crystal_seeded v0={seed2}

* negative resistance of each arm
Bdrive1 drive1 0 V = ({rneg_run} + ({rneg_boost} - {rneg_run}) * v(boost) / v(vdd)) * i(v.xcrystal1.vseed)
Bdrive2 drive2 0 V = ({rneg_run} + ({rneg_boost} - {rneg_run}) * v(boost) / v(vdd)) * i(v.xcrystal2.vseed)

* common return, its capacitance as the integral of the summed arm currents
Bsum 0 integral I = i(v.xcrystal1.vseed) + i(v.xcrystal2.vseed)
Cintegral integral 0 {ccommon}
Rintegral integral 0 1e15
Bcommon common 0 V = {rcommon} * (i(v.xcrystal1.vseed) + i(v.xcrystal2.vseed)) + v(integral)
