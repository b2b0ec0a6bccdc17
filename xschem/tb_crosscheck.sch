v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Growth time constant of xtal32k against the one predicted from its loop, run mode} -560 -360 0 0 0.4 0.4 {}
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
C {devices/isource.sym} -20 -140 0 0 {name=Iport1 value="dc 0 ac 1"}
C {devices/lab_pin.sym} -20 -170 0 0 {name=l9 sig_type=std_logic lab=xin2}
C {devices/lab_pin.sym} -20 -110 0 0 {name=l10 sig_type=std_logic lab=xout1}
C {devices/isource.sym} 100 -140 0 0 {name=Iport2 value="dc 0 ac 0"}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l11 sig_type=std_logic lab=xin1}
C {devices/lab_pin.sym} 100 -110 0 0 {name=l12 sig_type=std_logic lab=xout2}
C {devices/code_shown.sym} -560 0 0 0 {name=circuit only_toplevel=true value="
* oscillator with C0 alone in place of each crystal, for the loop's prediction
Xdut vdd 0 en boost clk xin1 xout1 xin2 xout2 xtal32k
Xstatic1 xout1 xin2 crystal_static
Xstatic2 xout2 xin1 crystal_static

* second oscillator, +growth_v0 on C1 of X1 and -growth_v0 on C1 of X2, for the transient
.param growth_v0 = 1
Xgrowth vdd 0 en boost gclk gxin1 gxout1 gxin2 gxout2 xtal32k
Xcrystal1 gxout1 gxin2 crystal_seeded v0=\{growth_v0\}
Xcrystal2 gxout2 gxin1 crystal_seeded v0=\{-growth_v0\}
Cgclk gclk 0 20f

* stated load on every crystal pin of both
Xload_xin1 xin1 vdd 0 pin_load
Xload_xout1 xout1 vdd 0 pin_load
Xload_xin2 xin2 vdd 0 pin_load
Xload_xout2 xout2 vdd 0 pin_load
Xload_gxin1 gxin1 vdd 0 pin_load
Xload_gxout1 gxout1 vdd 0 pin_load
Xload_gxin2 gxin2 vdd 0 pin_load
Xload_gxout2 gxout2 vdd 0 pin_load

* stated crystal, unconnected, for its motional values
Xreference 0 0 crystal
"}
C {devices/code_shown.sym} 260 -300 0 0 {name=control only_toplevel=true value="
.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* Sweep fs +-5000 ppm in 25 ppm steps as the roots bench does, run mode only

* drive port 1
ac lin 401 32604.16 32931.84
let port1 = v(xout1) - v(xin2)
let port2 = v(xout2) - v(xin1)
wrdata roots_run_port1.txt port1 port2

* drive port 2
alter @iport1[acmag] = 0
alter @iport2[acmag] = 1
ac lin 401 32604.16 32931.84
let port1 = v(xout1) - v(xin2)
let port2 = v(xout2) - v(xin1)
wrdata roots_run_port2.txt port1 port2

* store the motional arm
let arm_r1 = @r.xreference.r1[resistance]
let arm_l1 = @l.xreference.l1[inductance]
let arm_c1 = @c.xreference.c1[capacitance]
let arm_temp = @r.xcrystal1.r1[temp]
print arm_r1 arm_l1 arm_c1 > roots_arm.txt
print arm_r1 arm_l1 arm_c1 arm_temp > growth_arm.txt

* run-mode transient of the growth bench, same window and step
save v.xcrystal1.vseed#branch v.xcrystal2.vseed#branch
tran 0.25u 2m 0 0.1u
let arm1 = v.xcrystal1.vseed#branch
let arm2 = v.xcrystal2.vseed#branch
linearize arm1 arm2
wrdata growth_run.txt arm1 arm2
.endc
"}
