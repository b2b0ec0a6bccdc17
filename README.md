# wenfield-xtal

xtal32k is a 32,768 Hz crystal oscillator for the IHP SG13G2 process, built for sensor nodes that run on harvested power. It uses the serial-resonance topology without load capacitors: two off-chip crystals in one loop with two self-biased CMOS inverters, an enable pin and a start-up boost mode. The layouts are drawn from a small Magic Tcl library in `lib/xtal_lib.tcl`.

## Set-up

You need the tools below on your PATH, and `PDK_ROOT` set to the folder that holds the `ihp-sg13g2` kit.

| Tool | Used for |
| --- | --- |
| Magic | layouts from the Tcl library |
| xschem | schematics and testbench netlists |
| ngspice | simulation, with the kit's compiled models |
| KLayout | the kit's DRC deck and the project's own layout checks |
| Python 3.11 or later | tests and post-processing |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table |

The Makefile and the scripts set `PDK=ihp-sg13g2` for every tool that they start. A machine may have another kit as its default, so set both variables in your shell too before you start ngspice or xschem by hand.

```
export PDK_ROOT=/path/to/the/folder/with/ihp-sg13g2
export PDK=ihp-sg13g2
```

## First run

Run `make` first. It builds every layout and netlist into `build/` and then runs the sign-off, so every other command below finds what it reads. Then run `make test`.

| Command | Does |
| --- | --- |
| `make` | builds every layout and netlist from source, then runs `signoff run signoff/xtal32k.toml` |
| `make test` | runs the project's own tests and ends with a line `N passed, N failed` |

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists every figure not yet met and every part not built yet.

The sign-off writes its report to `build/signoff/xtal32k/`.

| Path under build/signoff/xtal32k | Holds |
| --- | --- |
| report.json | the verdict, every figure and every check with its items |
| spec/table.md | each row of the specification with its worst value and where it was found |
| spec/values.csv | every value of every row, a line for each corner, supply and mismatch sample |
| spec/BENCH/CORNER_vdd_V/ | the deck (run.sp), the ngspice log (run.log) and the post script output (post.log) of one run |

`make results` copies the report into `tests/fixtures/signoff_report/` and writes `doc/results.md` from it, a table of the results against the specification for each corner that names the run that made it. Commit both after a sign-off run that changes a figure.

Other targets are `make layouts`, `make netlists`, `make check-layout`, which runs the project's own layout checks on every built cell, and `make characterise`, which runs the long transients of the study that CI leaves out (today the transients from rest in `benches/study/rest.py`, the steady bench at 0.5 pF and 2.0 pF of board in `benches/study/steady_boards.py`, the modes and steady benches on the core with its extracted resistor cells in `benches/study/extracted_resistors.py`, and the start-up of the reference from a supply ramp in `benches/study/startup_ramp.py`). `make crossings` runs the loop bench and the modes bench at 0.5 pF, 1 pF and 2 pF of board at every crossing of process, temperature, supply and res/cap listed in `benches/crossings.toml`, on at most three workers. It prints a table of every figure against the rows loop_gain, crystal_growth_board and rc_modes_decay, and fails when a row is missed or a run fails. `make pulling-corners` runs the steady bench with a 2.0 pF board at the corners of `benches/pulling_corners.toml`, where the slow and typical transistors run warmer than the locked corners take them, and judges the pull against the row pulling (`benches/crossings.py --rows` and `--board` choose the rows and the board for any corners file). `benches/study/bias.py` prints the current of each branch, the tail headroom and the loop gain of the schematic and of variants at every corner.

## Corners

Every row is judged at each corner below, at 0.75 V and 1.0 V, on the netlists that sign-off extracts. The corners are defined once, in the locked `signoff/xtal32k.limits.toml`, and `benches/run_deck.sh` reads them from there.

| Corner | MOS | Resistors and capacitors | Temperature | Crystal R1 |
| --- | --- | --- | --- | --- |
| typical | tt | typical | 27 C | 50 kΩ |
| slow_cold | ss | wcs | −40 C | 70 kΩ |
| fast_hot | ff | bcs | 85 C | 50 kΩ |

## Opening the design

The schematic and the testbenches open in xschem with the kit's rcfile, from the top of the repository.

```
xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc xschem/xtal32k.sch
xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc xschem/tb_loop.sch
```

A built layout opens in KLayout with the kit's layer colours, or in Magic with the kit's rcfile, which is the one that `scripts/magic_cell.sh` uses.

```
klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/inverter_pair.gds
magic -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
```

In Magic, `gds read build/gds/inverter_pair.gds` and `load inverter_pair` show the cell.

## Layout library

Each procedure of the namespace `xtal` draws into the current Magic cell.

| Procedure | Draws |
| --- | --- |
| `xtal::guard_ring kind llx lly urx ury ?net? ?width?` | a closed p-tap (`p`) or n-tap (`n`) ring around an inner box in um, with contacts and Metal1 all round. An n-tap ring carries its own n-well over the whole inner box. The net label is placed on the lower side. |
| `xtal::tie kind x y ?net?` | a single contacted tap |
| `xtal::inverter_pair name ?option value ...?` | a new cell with a long-channel nFET in a p-tap ring and a pFET in an n-tap ring, sharing their gate. Options are `wn ln wp lp` in um and `fingers`. Each finger is its own nf = 1 device. Ports `in` and `out` are on Metal3, `vdd` and `vss` on the rings. |
| `xtal::rhigh_serpentine name ?option value ...?` | a new cell with a serpentine array of rhigh or rppd legs, joined in series by Metal1 at alternate ends, with dummy legs tied to `vss` at both sides and a p-tap ring around all. The ports `plus` and `minus` are on Metal2 over the free ends of the first and last leg, `vss` on the ring. Defaults, checks and drawing are apart, as in the kit's generators: `xtal::serpentine_defaults`, `xtal::serpentine_check` (a list of faults, empty when the options can be drawn) and `xtal::serpentine_draw`. |
| `xtal::write_gds path` | writes the GDS of the current top cell and, beside it as `CELL.resistors`, the resistor type of every serpentine cell drawn in the session |

The options of `xtal::rhigh_serpentine`, with their defaults:

| Option | Default | Meaning | Example |
| --- | --- | --- | --- |
| `type` | `rhigh` | `rhigh` or `rppd` | `type rppd` draws the loads |
| `w` | 0.5 | leg width in um, at least 0.5 (Rhi.a, Rppd.a) | `w 1.0` halves the resistance of each leg |
| `l` | 10 | length of each leg's body in um, at least 0.5 | `l 64.92` |
| `legs` | 2 | legs in series | `legs 76` |
| `dummies` | 1 | dummy legs at each side, tied to `vss` | `dummies 2` |
| `space` | 0.36 | space between neighbouring legs in um, at least the kit's poly space of 0.18 um | `space 0.5` |
| `ends` | `bottom` | where `plus` and `minus` come out: `bottom` or `top` (both at one side, an even number of legs) or `opposite` (`plus` at the bottom, `minus` at the top, an odd number) | `ends opposite legs 9` |
| `plus`, `minus`, `vss` | `plus`, `minus`, `vss` | port names | `plus xout1 minus xin1` |

For example, `xtal::rhigh_serpentine rf type rhigh l 64.92 legs 76 ends bottom dummies 1` draws the 16 MΩ feedback resistor of one core inverter.

Magic writes rhigh and rppd on the same GDS layers and leaves out EXTBlock (111/0) and, on rhigh, nSD (7/0), which the kit's deck needs. So `scripts/magic_cell.sh` runs `scripts/resistor_layers.py` on every GDS that it builds: it takes each resistor cell's type from the `CELL.resistors` list, not from the GDS, and adds EXTBlock 0.2 um beyond the resistor poly in both types and nSD equal to the resistor's pSD in rhigh, as the kit's PCell draws them. A resistor body in a cell that the list does not name stops the build. Magic's own DRC count is judged after that step; a cell with a count stays in `build/gds` for the kit's deck, but the build stops.

The cell scripts in `cells/` call the library and write `build/gds/CELL.gds`. Devices come from Magic's sg13g2 generators with fixed random seeds, so a rebuild gives the same cell names.

| Cell | Contents |
| --- | --- |
| inverter_pair | nFET 1/1 um and pFET 8/1 um, each in two fingers, a sample of the procedure and not the core's inverter |
| guard_ring | a MOS decoupling pair (2/2 um each), each device in its own ring |
| rhigh_serpentine | the 16 MΩ feedback resistor of one core inverter: 76 rhigh legs of 0.5 by 64.92 um, one dummy at each side |
| load_in | the 600 kΩ load between xin1 and xin2: 18 rppd legs of 0.5 by 65.37 um |
| load_out | the 300 kΩ load between xout1 and xout2: 9 rppd legs of 0.5 by 65.37 um, `minus` at the top |

The schematics of the three resistor cells are written by `xschem/resistor_cells_sch.py` from its table, with the legs drawn as the layout runs them. `tests/test_resistor_cells.py` extracts each cell with `signoff extract` and holds its resistance at res_typ and 27 C within 2 % of a hand figure from the kit's sheet resistance, effective width and end resistance, and its capacitance within 25 % of a hand figure from Magic's area and fringe values for poly.

## Oscillator schematic

The schematic `xschem/xtal32k.sch` is written by `xschem/xtal32k_sch.py` from its device table, so you change sizes in the table and run the script again. A test fails when the two disagree.

| Port | Direction | Function |
| --- | --- | --- |
| VDD | supply | 0.75 V to 1.0 V |
| VSS | ground | substrate and ground |
| EN | input | high to run the oscillator |
| BOOST | input | high, with EN high, to shorten the start-up |
| CLK | output | clock, rail to rail |
| xin1, xout1 | analog | input and output of inverter 1 |
| xin2, xout2 | analog | input and output of inverter 2 |

Crystal X1 is placed between xout1 and xin2, and crystal X2 between xout2 and xin1. Each core inverter (nFET 5/1 um, pFET 104/0.8 um) is biased at its trip point by a 16 MΩ rhigh resistor from its output to its input. The pFET sources of both inverters share one node, which is fed by a current mirror from a constant-gm reference with its resistor in rppd, so the antiphase crystal mode sees that node as an AC ground while the in-phase mode is degenerated. Both ends of each crystal are held resistive by differential rppd loads that carry no DC current, 600 kΩ between xin1 and xin2 and 300 kΩ between xout1 and xout2, and a 0.6 pF MIM capacitor from each inverter's input to its output damps the fast RC mode that these loads bring. The reference starts from a weak stacked pull-up, and the core draws about 1.0 uA to 1.3 uA of the cell's 0.85 uA to 1.48 uA. BOOST raises the core current 1.28-fold through a boost leg of the tail mirror (MPTB, 42/4 um beside the run tail of 150/4 um), whose gate is switched from VDD to vbp. At the same time it opens the input load, through an nFET in the middle of it, and puts a second output load of 375 kΩ in parallel with the first, through an nFET in the middle of that. Both switches sit where the antiphase mode sees an AC ground, and each is at most a tenth of the branch it closes at slow_cold 0.75 V (7.8 kΩ and 10.0 kΩ, `python3 tests/run.py test_boost`). The tail keeps 100.9 mV of headroom at the boosted current there. With a 1.0 pF board the crystal envelope then grows three to five times as fast in boost mode as in run mode, and no RC root grows in either mode at the locked corners. With a 2.0 pF board the boost gives less, and at slow_cold BOOST slows the growth (tau_ratio 0.36 to 1.39 in the growth runs at the board ends of `make`), so the boost_growth row is unmet there. With EN low the mirror is switched off, xout1 and xout2 are pulled to VSS, the core's pFET source node (vtail) and the comparator's tail are held at VSS so that no node floats, and CLK is held low. The cell then draws leakage only, 0.07 nA at slow_cold 0.75 V to 43.7 nA at fast_hot 1.0 V (`python3 tests/run.py test_enable_low`). CLK comes from a comparator of xin1 against xin2, which loads both inputs equally, and a buffer of two long-channel stages.

The schematic also carries a `.nodeset` of the bias nodes (vbp, vbn, vtail and the two inner nodes of the start-up stack) as fractions of the supply parameter `vdd`, so every deck that places xtal32k must define `vdd`. From 0 V the first Newton step of ngspice finds the inner nodes of the stacked start-up pull-up between two devices that are off, and the operating point then needs gmin stepping, which the benches reject.

The stated crystal and pin load are `models/crystal.spice` and `models/pin_load.spice`, described in `doc/models.rst`. The pin load uses junction models of the project with the kit's values and no transit time, because the kit's diode cards stall a large-swing transient, and its board capacitance comes from the parameter `board`, 1.0 pF unless a testbench sets it between 0.5 pF and 2.0 pF. Their values and the results of the design study so far are in `doc/study.rst`.

## Testbenches

Every testbench is an xschem schematic in `xschem/` whose netlist is a plain ngspice deck. Sign-off runs these decks as they are at every corner. You can run one outside sign-off with `benches/run_deck.sh BENCH CORNER VDD [NETLIST] [NAME=VALUE ...]`, which writes the same header of models, temperature and parameters that sign-off supplies, from the corners of the locked limits. Each `NAME=VALUE` is written as a `.param` after the models and the deck, as sign-off does, so it overrides their defaults (for example `xtal_c0=1.1p` for a crystal of your own, or `board=2p`). A setting that no expression of the deck reaches, such as a misspelt name or a parameter of one subcircuit, is refused before ngspice starts. It fails, and prints no figure, when ngspice needs gmin or source stepping for an operating point or when the post script of the bench fails. Set `RUN_DECK_CORNERS` to a file of `[[corner]]` tables in the same form, such as `benches/crossings.toml`, to run at a corner of that file instead. Every process of the kit's MOS libraries is accepted (tt, ss, ff, sf and fs), and sf and fs take the typical diode section, because the kit has none of their own. Set `RUN_DECK_TESTBENCH` to the path of a variant of the bench's deck to run that variant with the bench's post script, as `benches/study/steady_boards.py` does.

| Bench | Analysis | Figures |
| --- | --- | --- |
| loop | AC, Tian's double injection at xin1 | gain_fs (in-phase part at fs), mag_fs, phase_fs_deg, gain_fs_boost |
| negres | AC, one crystal replaced by a test port | rneg_x1_kohm, xneg_x1_kohm, rneg_x2_kohm, xneg_x2_kohm, pull_est_ppm |
| roots | AC, both motional arms replaced by ports | sigma_pred_per_s, f_pred_ppm, tau_pred_ms, their boost values, mode_phase_deg |
| steady | transient, both crystals seeded in antiphase, 102 cycles measured | mode_ok, and only with mode_ok = 1: idd_ua, pull_ppm, duty_pct, amp_xin_v, amp_xout_v, hf_amp_v, integration_ppm |
| modes | AC from 1 Hz to 1 GHz, both motional arms replaced by ports | crystal_sigma_per_s, crystal_ppm, rc_sigma_max_per_s, rc_freq_khz, rc_decay_per_s, and in boost mode crystal_sigma_boost_per_s, rc_sigma_max_boost_per_s, rc_freq_boost_khz |
| rcmode | transient, 200 us from EN rising, in run and in boost mode | rc_grows, rc_sigma_per_s, rc_freq_khz, and their boost values |
| growth | transient, both crystals seeded in antiphase, 2 ms in run mode and 2 ms in boost mode | sigma_run_per_s, sigma_boost_per_s, tau_run_ms, tau_boost_ms, tau_ratio, startup_s, inphase_share |
| crosscheck | the roots sweeps and the growth transient of run mode in one deck, at typical 1.0 V | tau_ratio (measured over predicted time constant) |

The roots bench finds the crystal-mode roots from the 2 by 2 impedance matrix at the two arm ports. It is the predicted side of the growth comparison, and it tells which of the two crystal modes grows fastest.

The modes bench sees every root of the loop, not only those near fs. It fits the 2 by 2 arm-port impedance over nine decades with vector fitting, with common poles and unstable poles kept, drops the poles that carry less than 1e-7 of the data, and fails when the fit is worse than 1e-3 of the peak. Every root of the loop is then an eigenvalue of the fitted port model with both motional arms attached. A root within 2 % of fs that grows or decays slower than 1 % of ws is a crystal root, and every other root is an RC mode. A positive rc_sigma_max_per_s is an RC mode that grows. The rcmode bench shows the same mode in a transient. X1 is charged by 10 mV so that the two halves differ, and EN rises at 1 us. The starting reference kicks the output difference to several hundred millivolts, so growth is judged only after the bias has settled, that is once vbp, averaged over one period of fs, stays within 2 mV of its final value. This must happen within the first 100 us, or the bench fails. A mode that swings past 20 mV after that, or is still past it at 200 us, grows, and its rate is read while the output difference rises from 0.5 mV to 20 mV. A mode that already swung before the bias settled is read from EN rising, and the bench says so. Otherwise the envelope of the difference (the peak of each half cycle) is fitted over the settled window, and a mode grows only when the rate over the window and over each of its halves exceeds 10 /s. An envelope within 2 % of fs that grows slower than 1 % of ws is the crystal mode, not an RC mode. The frequency is that of the zero crossings in the window, or after the 20 mV crossing, which in a relaxation mode is set by the large swing and not by the root.

The growth bench charges C1 of X1 to +1 V and C1 of X2 to -1 V through the step sources of `crystal_seeded`, so that the run starts from the true operating point in the antiphase crystal mode. It runs 2 ms with BOOST low and 2 ms with BOOST at the supply, at a maximum step of 0.1 us, and takes the envelope from half the difference of the two motional currents, one amplitude a period. A line is fitted to the logarithm of the envelope from 0.3 ms on, when every other root of the loop has decayed. The bench prints nothing and fails when either rate is not positive, when the in-phase share over the last eight periods exceeds 0.1, when the envelope lies more than 0.01 rms off the exponential, or when a period lies more than 2,000 ppm from fs. Its fit is tested on a linear deck of two crystal modes with known roots (`tests/cases/growth_two_modes.spice`). startup_s is τ_boost·ln(A_steady/A_noise), where A_noise is the motional current of the thermal charge sqrt(k·T·C1) on C1 and A_steady is 0.44 uA, the greatest steady motional current of the steady bench, so that the estimate errs long. The crosscheck bench runs the run-mode sweeps of the roots bench and the run-mode transient of the growth bench on two copies of the cell in one deck, and divides the fitted time constant by the predicted one.

Every bench takes the board capacitance of each pin from the parameter `board`, 1.0 pF unless set. Sign-off sets it from the rows that name it, and you give it to `benches/run_deck.sh` as `board=2p`.

The steady bench charges the motional capacitor of each crystal through a step source in series with it (``crystal_seeded`` in ``models/crystal.spice``), so the run starts from the true operating point without ``.ic`` or ``uic``. It first searches the steady amplitude. Short runs at a 0.1 us step give the growth rate of the envelope for a charge on C1, seeds of 10 V and 5,000 V must bracket a stable zero of that rate, and six steps of regula falsi close in on it. Where no stable zero lies between them, the bench prints ``mode_ok = 0`` and skips the long run. Otherwise the long run starts at the found charge, settles for 40 cycles and measures 102 at a maximum step of 10 ns.

The bench prints ``mode_ok = 1`` only when the count of CLK periods equals the count of motional-current periods, the frequency lies within 2,000 ppm of fs and the envelope changes by less than a fifth of a free ring-down of the crystal over the window. Otherwise it prints ``mode_ok = 0`` and no other figure, so every steady row fails. A third crystal, shorted on itself and seeded the same way, rings at fs but for the integration error of the run (about −0.33 ppm at 10 ns), and the bench fails when that error exceeds 0.5 ppm. The pull is not corrected by it.

``hf_amp_v`` is the amplitude of whatever oscillates on xin1 or xout1 between 100 kHz and 1 MHz, the greater of the two. The pins are written at an even 0.2 us step, resampled to 128 points a CLK period over whole periods and weighted with a Hann window, and the power of the band, less three bins on either side of each harmonic of the clock, is given as the amplitude of one sine. An oscillation locked to a harmonic of the clock is therefore not seen. ngspice returns each ``meas`` time to seven digits, 1 ns at these times, so the pull is read to about ±0.3 ppm over the 102 periods.

| Steady figure | Meaning |
| --- | --- |
| mode_ok | 1 when the crystal mode holds, as above |
| idd_ua | average supply current over whole CLK periods |
| pull_ppm | frequency from the count of CLK periods over their span, against the stated fs |
| duty_pct | share of each CLK period above half the supply |
| amp_xin_v, amp_xout_v | half the peak-to-peak swing at xin1 and xout1 |
| integration_ppm | frequency error of the shorted reference crystal |

## Own checks

Two layout checks of the project run with `klayout -zz -r` on any GDS. `checks/kit_rules.py` measures the kit's latch-up rule LU.b and the wide-metal spacing rules again, and `checks/guard_rings.py` reports every MOS device that is not enclosed by a closed ring of the right tap type. The kit's DRC deck does not require a guard ring, so the second check is the one that catches a removed ring. Both print one line a violation and exit non-zero when a violation is found or when they cannot run.

Tests that fail but stay in the suite are listed in `tests/misses`, and `make test` prints them without failing.

## Repository

| Folder | Holds |
| --- | --- |
| lib/ | the Magic Tcl layout library |
| cells/ | the scripts that build each cell |
| xschem/ | schematics and testbenches |
| checks/ | the own layout checks |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | tests, own inputs in tests/cases, files from elsewhere in tests/fixtures, fault patches in tests/faults |
| scripts/ | the netlist, layout and results-table scripts that the Makefile calls |
| models/ | the stated crystal and pin load |
| benches/ | the post-processing of the testbenches, the runner for use outside sign-off, and the study scripts in benches/study |
| doc/ | the design review table, the stated models, the study and the table of results |

Everything generated goes to `build/`, which is never committed.
