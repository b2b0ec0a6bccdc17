v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RC start-up mode of xtal32k, 200 us from EN rising, crystals nearly at rest} -560 -360 0 0 0.4 0.4 {}
C {devices/vsource.sym} -520 -140 0 0 {name=Vsupply value="dc \{vdd\}"}
C {devices/lab_pin.sym} -520 -170 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -520 -110 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -400 -140 0 0 {name=Ven value="pwl(0 0 1u 0 1.1u \{vdd\})"}
C {devices/lab_pin.sym} -400 -170 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/gnd.sym} -400 -110 0 0 {name=l4 lab=0}
C {devices/vsource.sym} -280 -140 0 0 {name=Vboost value="dc 0"}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l5 sig_type=std_logic lab=boost}
C {devices/gnd.sym} -280 -110 0 0 {name=l6 lab=0}
C {devices/capa.sym} -160 -140 0 0 {name=Cclk value=20f}
C {devices/lab_pin.sym} -160 -170 0 0 {name=l7 sig_type=std_logic lab=clk}
C {devices/gnd.sym} -160 -110 0 0 {name=l8 lab=0}
C {devices/code_shown.sym} -560 0 0 0 {name=circuit only_toplevel=true value="
* oscillator with both crystals, X1 charged by 10 mV so that the two halves differ
Xdut vdd 0 en boost clk xin1 xout1 xin2 xout2 xtal32k
Xcrystal1 xout1 xin2 crystal_seeded v0=0.01
Xcrystal2 xout2 xin1 crystal_seeded v0=0

* Start the pins at VSS, where EN low holds them. The cell's own guess is the
* running bias, and at slow_cold Newton then needs gmin stepping.
.nodeset v(xin1)=0 v(xout1)=0 v(xin2)=0 v(xout2)=0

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
save v(xout1) v(xout2) v(xdut.vbp)

* run mode, EN rising at 1 us
tran 20n 200u 0 20n
linearize v(xout1) v(xout2) v(xdut.vbp)
let difference = v(xout1) - v(xout2)
let bias = v(xdut.vbp)
wrdata rcmode_run.txt difference bias

* boost mode, BOOST at the supply from the start
let boost_level = @vsupply[dc]
alter @vboost[dc] = boost_level
tran 20n 200u 0 20n
linearize v(xout1) v(xout2) v(xdut.vbp)
let difference = v(xout1) - v(xout2)
let bias = v(xdut.vbp)
wrdata rcmode_boost.txt difference bias
.endc
"}
