* stated 32.768 kHz crystal

* Van Dyke values. A deck may set xtal_c1 and xtal_c0 after this file, or c1
* and c0 on one instance; L1 follows C1 so that fs stays 32,768.0 Hz.
.param xtal_fs = 32768.0
.param xtal_c1 = 3.5e-15
.param xtal_c0 = 1.3e-12
.param xtal_l1 = {1 / ((2 * 3.14159265358979 * xtal_fs) ** 2 * xtal_c1)}

* xtal_esr has no default, so a bench that does not set it fails
.subckt crystal a b c1={xtal_c1} c0={xtal_c0}
L1 a motional_l {1 / ((2 * 3.14159265358979 * xtal_fs) ** 2 * c1)}
C1 motional_l motional_c {c1}
R1 motional_c b {xtal_esr}
C0 a b {c0}
.ends crystal

* shunt capacitance alone, for arm-port impedance benches
.subckt crystal_static a b c0={xtal_c0}
C0 a b {c0}
.ends crystal_static

* Seeded crystal for transients. Vseed holds v0 in series with C1 for the
* operating point and falls to 0 within 1 ns, so the run starts from the true
* operating point with C1 charged, without .ic or uic.
.subckt crystal_seeded a b v0=0 c1={xtal_c1} c0={xtal_c0}
L1 a motional_l {1 / ((2 * 3.14159265358979 * xtal_fs) ** 2 * c1)}
C1 motional_l motional_c {c1}
Vseed motional_c motional_s pwl(0 {v0} 1n 0)
R1 motional_s b {xtal_esr}
C0 a b {c0}
.ends crystal_seeded
