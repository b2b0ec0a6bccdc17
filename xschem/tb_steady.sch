v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Steady state of xtal32k, both crystals seeded in antiphase, 102 cycles measured after a settling of 40} -560 -360 0 0 0.4 0.4 {}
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
* oscillator, both C1 charged in antiphase, steady_v0 set by the search below
.param steady_v0 = 60
Xdut vdd 0 en boost clk xin1 xout1 xin2 xout2 xtal32k
Xcrystal1 xout1 xin2 crystal_seeded v0=\{steady_v0\}
Xcrystal2 xout2 xin1 crystal_seeded v0=\{-steady_v0\}

* stated load on every crystal pin
Xload_xin1 xin1 vdd 0 pin_load
Xload_xout1 xout1 vdd 0 pin_load
Xload_xin2 xin2 vdd 0 pin_load
Xload_xout2 xout2 vdd 0 pin_load

* A third crystal, shorted on itself, rings at fs but for the integration
* error of the run. The bench reads it to hold its own time step.
Xintegration 0 0 crystal_seeded v0=60
"}
C {devices/code_shown.sym} 260 -300 0 0 {name=control only_toplevel=true value="
.control
option numdgt=12
save v(clk) v(xin1) v(xout1) i(vsupply) v.xcrystal1.vseed#branch v.xintegration.vseed#branch

* Search the steady amplitude first. Short runs at a coarse step give the
* growth rate of the envelope for a seed on C1. Seeds of 10 V and 5,000 V must
* bracket a stable zero of that rate, and six steps of regula falsi on the
* logarithm of the seed close in on it. The long run then starts settled, and
* it is skipped when no stable zero lies in the bracket.
set log_low = 2.302585
set log_high = 8.517193
set search_run = 0
set search_side = 0
while $search_run < 8
  if $search_run = 0
    let log_seed = $log_low
  else
    if $search_run = 1
      let log_seed = $log_high
    else
      let log_seed = ($log_low * $growth_high - $log_high * $growth_low) / ($growth_high - $growth_low)
    end
  end
  let seed = exp(log_seed)
  alterparam steady_v0 = $&seed
  reset
  tran 0.1u 2m 0 0.1u
  meas tran head pp v.xcrystal1.vseed#branch from=0.4m to=0.55259m
  meas tran tail pp v.xcrystal1.vseed#branch from=1.84741m to=2m
  let growth = ln(tail / head) / 1.44741m
  set log_seed_now = $&log_seed
  set growth_now = $&growth
  echo steady search: seed $&seed V, growth $&growth 1/s
  if $search_run = 0
    set growth_low = $growth_now
  end
  if $search_run = 1
    set growth_high = $growth_now
    if $growth_low > 0 and $growth_high < 0
      set search_run = 1
    else
      set search_run = 9
    end
  end
  if $search_run > 1 and $search_run < 9
    if $growth_now > 0
      set log_low = $log_seed_now
      set growth_low = $growth_now
      if $search_side = 1
        let halved = $growth_high / 2
        set growth_high = $&halved
      end
      set search_side = 1
    else
      set log_high = $log_seed_now
      set growth_high = $growth_now
      if $search_side = -1
        let halved = $growth_low / 2
        set growth_low = $&halved
      end
      set search_side = -1
    end
  end
  let next_run = $search_run + 1
  set search_run = $&next_run
end
let bracketed = $search_run lt 9
if $search_run < 9
  let steady_seed = exp(($log_low * $growth_high - $log_high * $growth_low) / ($growth_high - $growth_low))
else
  let steady_seed = 0
end
print bracketed steady_seed > steady_search.txt

* settle 40 cycles, then keep 103 at a 10 ns maximum step
if $&bracketed
  alterparam steady_v0 = $&steady_seed
  reset
  tran 0.2u 4.36m 1.22m 10n
  let supply = @vsupply[dc]
  let half = supply / 2
  let samples = length(time)

  * count rising CLK edges over the whole window
  let clk_high = v(clk) gt half
  let clk_rises = mean(clk_high[1,samples-1] gt clk_high[0,samples-2]) * (samples - 1)

  * time the reference crystal
  meas tran reference_first when v.xintegration.vseed#branch=0 rise=1
  meas tran reference_last when v.xintegration.vseed#branch=0 rise=last
  let reference_high = v.xintegration.vseed#branch gt 0
  let reference_rises = mean(reference_high[1,samples-1] gt reference_high[0,samples-2]) * (samples - 1)

  * store the motional arm
  let arm_r1 = @r.xintegration.r1[resistance]
  let arm_l1 = @l.xintegration.l1[inductance]
  let arm_c1 = @c.xintegration.c1[capacitance]
  print supply clk_rises reference_first reference_last reference_rises arm_r1 arm_l1 arm_c1 > steady_run.txt

  * measure over whole CLK periods, when CLK runs at all
  if clk_rises > 24
    meas tran clk_first when v(clk)=$&half rise=1
    meas tran clk_last when v(clk)=$&half rise=last
    let clk_periods = clk_rises - 1
    let period = (clk_last - clk_first) / clk_periods
    let head_end = clk_first + 10 * period
    let tail_start = clk_last - 10 * period

    * count motional periods in the same window
    let inside = (time ge clk_first) * (time lt clk_last)
    let motional_high = v.xcrystal1.vseed#branch gt 0
    let motional_rises = mean((motional_high[1,samples-1] gt motional_high[0,samples-2]) * inside[1,samples-1]) * (samples - 1)

    * supply current, duty, swing and envelope
    meas tran idd_avg avg i(vsupply) from=$&clk_first to=$&clk_last
    meas tran clk_integral integ v(clk) from=$&clk_first to=$&clk_last
    meas tran xin_max max v(xin1) from=$&clk_first to=$&clk_last
    meas tran xin_min min v(xin1) from=$&clk_first to=$&clk_last
    meas tran xout_max max v(xout1) from=$&clk_first to=$&clk_last
    meas tran xout_min min v(xout1) from=$&clk_first to=$&clk_last
    meas tran motional_head pp v.xcrystal1.vseed#branch from=$&clk_first to=$&head_end
    meas tran motional_tail pp v.xcrystal1.vseed#branch from=$&tail_start to=$&clk_last
    print clk_first clk_last clk_periods motional_rises idd_avg clk_integral xin_max xin_min xout_max xout_min motional_head motional_tail > steady_clock.txt

    * pin waveforms on an even step of 0.2 us, for the spectrum above 100 kHz
    linearize v(xin1) v(xout1)
    set wr_singlescale
    set wr_vecnames
    wrdata steady_pins.txt v(xin1) v(xout1)
  end
end
.endc
"}
