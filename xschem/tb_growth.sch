v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Envelope growth of xtal32k in run and boost mode, both crystals seeded in antiphase} -560 -360 0 0 0.4 0.4 {}
C {devices/vsource.sym} -520 -140 0 0 {name=Vsupply value="dc \{vdd\}"}
C {devices/lab_pin.sym} -520 -170 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -520 -110 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -400 -140 0 0 {name=Ven value="dc \{vdd\}"}
C {devices/lab_pin.sym} -400 -170 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/gnd.sym} -400 -110 0 0 {name=l4 lab=0}
C {devices/vsource.sym} -280 -140 0 0 {name=Vboost value="dc 0"}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l5 sig_type=std_logic lab=boost}
C {devices/gnd.sym} -280 -110 0 0 {name=l6 lab=0}
C {devices/capa.sym} -160 -140 0 0 {name=Cclk value=20f}
C {devices/lab_pin.sym} -160 -170 0 0 {name=l7 sig_type=std_logic lab=clk}
C {devices/gnd.sym} -160 -110 0 0 {name=l8 lab=0}
C {devices/code_shown.sym} -560 0 0 0 {name=circuit only_toplevel=true value="
* oscillator, +growth_v0 on C1 of X1 and -growth_v0 on C1 of X2
.param growth_v0 = 1
Xdut vdd 0 en boost clk xin1 xout1 xin2 xout2 xtal32k
Xcrystal1 xout1 xin2 crystal_seeded v0=\{growth_v0\}
Xcrystal2 xout2 xin1 crystal_seeded v0=\{-growth_v0\}

* stated load on every crystal pin, board capacitance from the parameter board
Xload_xin1 xin1 vdd 0 pin_load cboard=\{board\}
Xload_xout1 xout1 vdd 0 pin_load cboard=\{board\}
Xload_xin2 xin2 vdd 0 pin_load cboard=\{board\}
Xload_xout2 xout2 vdd 0 pin_load cboard=\{board\}
"}
C {devices/code_shown.sym} 260 -300 0 0 {name=control only_toplevel=true value="
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v.xcrystal1.vseed#branch v.xcrystal2.vseed#branch

* The crystal root grows at about 20 /s to 1,500 /s, and the modes bench finds
* every other root of the loop decaying at 2e4 /s or faster, so the fit starts
* at 0.3 ms. A 2 ms run then shows 20 /s as a 3.5 % rise of the envelope, while
* at 1,500 /s the 1 V seed ends below 20 V on C1, a twentieth of the steady
* amplitude, where the loop is still linear. At a 0.1 us step the fitted rate
* lies within 0.02 % of a run at 20 ns, and the arm currents are written at
* 122 points a period.

* run mode
tran 0.25u 2m 0 0.1u
let arm1 = v.xcrystal1.vseed#branch
let arm2 = v.xcrystal2.vseed#branch
linearize arm1 arm2
wrdata growth_run.txt arm1 arm2

* boost mode, BOOST at the supply
let boost_level = @vsupply[dc]
alter @vboost[dc] = boost_level
tran 0.25u 2m 0 0.1u
let arm1 = v.xcrystal1.vseed#branch
let arm2 = v.xcrystal2.vseed#branch
linearize arm1 arm2
wrdata growth_boost.txt arm1 arm2

* motional arm and temperature of the run
let arm_r1 = @r.xcrystal1.r1[resistance]
let arm_l1 = @l.xcrystal1.l1[inductance]
let arm_c1 = @c.xcrystal1.c1[capacitance]
let arm_temp = @r.xcrystal1.r1[temp]
print arm_r1 arm_l1 arm_c1 arm_temp > growth_arm.txt
.endc
"}
