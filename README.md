# bilevel-clamp

bilevel-clamp is a static-triggered power-rail ESD clamp for the 3.3 V I/O rail of an automotive sensor-interface chip on IHP SG13G2. It shunts a 1 kV HBM event (0.67 A) from VDD to VSS, carries the opposite zap through a reverse diode, stays off through supply edges from -40 to 125 C, and raises EOS_FLAG in the 1.2 V core domain while it conducts. It releases on a live supply after an ESD pulse and after a DC overvoltage.

The trigger is a voltage level, not an edge rate. A string of diode-connected sg13_hv PMOS devices and an rhigh resistor sense the rail, and a thyristor delay stage drives a multi-finger sg13_hv NMOS clamp close to the rail once the string current opens the pull-up. A supply edge below the trigger voltage, however fast, therefore does not fire the clamp. SPICE cannot model snapback, so the clamp is designed as an actively driven FET only.

```
          DET, CUT, CUTB               GATE
 ┌──────────┐ ───────► ┌──────────────┐ ───────┬─────────► ┌───────┐
 │ detector │          │  thyristor   │        │           │ clamp │  VDD to VSS
 │ RDET,    │ ◄─────── │ MP RG MFB    │        │           └───────┘
 │ PMOS     │ MFB pulls│ MFBB, boost, │        │           ┌───────┐
 │ string,  │ DET down │ kick         │        └─────────► │ flag  │ ──► EOS_FLAG
 │ MTAIL,   │          └──────────────┘                    └───────┘     (VDDL)
 │ MCUT(B)  │                                              ┌───────────────┐
 └──────────┘                                              │ reverse diode │ VSS to VDD
                                                           └───────────────┘
```

## Results

Every row of the specification and of this design at the typical corner and the four locked corners. The mismatch rows give the mean less and plus three sigma of 30 fixed-seed samples. Every figure comes from the four drawn leaves, extracted by Magic with capacitance only and with the resistor bodies' capacitance moved to their ends (scripts/pex_netlist.tcl), wired by the top subcircuit with its estimated wire loads and string-well junctions. The drawn top cell is signed off on its own configuration (see Layout). The model_trigger row compares the real-number model, fitted from block benches of the same corner, with the drawn leaves.

<!-- results begin: written by scripts/results.tcl -->
Figures from the clean-clone sign-off run of 2026-12-25 (commit bc8de72, 33 minutes on 8 cores), on the four drawn leaves of the whole clamp, extracted.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| trigger | min 4.0, max 5.0 V | 4.64 | 4.73 | 4.71 | 4.51 | 4.58 |
| trigger_mismatch | min 4.0 V | 4.61 to 4.66 | 4.7 to 4.74 | 4.67 to 4.73 | 4.48 to 4.53 | 4.53 to 4.6 |
| hbm_clamp | max 5.0 V | 3 | 3.23 | 3.46 | 2.75 | 3.01 |
| hbm_peak | max 6.5 V (stretch) | 7.76 | 8.02 | 8.29 | 7.3 | 7.66 |
| quiet_fast_peak | max 5 mA | 0.0311 | 0.0225 | 0.0389 | 0.033 | 0.256 |
| quiet_fast_settle | min -100, max 100 nA | 0.485 | -0.0368 | 2.61 | 0.081 | 0.0659 |
| quiet_slow_peak | max 5 mA | 5.78e-04 | 1.62e-04 | 1.01e-03 | 8.41e-04 | 3.51e-03 |
| quiet_slow_settle | min -100, max 100 nA | 0.0492 | 8.63e-04 | 5.74e-03 | 0.0162 | 3.69e-03 |
| quiet_overshoot_peak | max 5 mA | 0.0451 | 0.0285 | 0.0589 | 0.0504 | 0.563 |
| quiet_overshoot_settle | min -100, max 100 nA | 8.44 | -0.288 | 18.7 | 5.54 | 3.34 |
| release | max 100 uA | 0.566 | 0.153 | 1.12 | 0.714 | 3.44 |
| leak_typical | max 0.2 uA | 0.184 |  |  |  |  |
| leak_fast_hot | max 10 uA |  |  |  |  | 3.71 |
| function_typical | max 0 | 0 |  |  |  |  |
| function | max 0 | 0 | 0 | 0 | 0 | 0 |
| flag_delay | max 20 ns (stretch) | 1.5 | 1.62 | 1.78 | 1.26 | 1.53 |
| model_trigger | min -60, max 60 mV | 2.65 | 1.06 | 15.9 | -2.27 | 26 |
| trigger_mismatch_high | max 5.0 V | 4.61 to 4.66 | 4.7 to 4.74 | 4.67 to 4.73 | 4.48 to 4.53 | 4.53 to 4.6 |
| trigger_temperature | min -0.1, max 0.1 V | 0.019 | -0.0134 |  | 0.0704 |  |
| hold | min 3.75 V | 4.15 | 4.32 | 4.25 | 4.03 | 4.03 |
| hold_max | max 4.75 V | 4.15 | 4.32 | 4.25 | 4.03 | 4.03 |
| hold_supply | min 3.75 V | 4.15 | 4.32 | 4.25 | 4.03 | 4.03 |
| hold_supply_max | max 4.75 V | 4.15 | 4.32 | 4.25 | 4.03 | 4.03 |
| hold_mismatch | min 3.75 V |  |  |  |  |  |
| hold_mismatch_high | max 4.75 V |  |  |  |  |  |
| level_speed | max 20 ns |  |  |  |  |  |
| edge_peak | max 5 mA | 0.0629 | 0.0724 | 0.0845 | 0.0865 | 1.22 |
| edge_settle | min -100, max 100 nA | 8.45 | -0.288 | 18.7 | 5.54 | 3.34 |
| edge_flag | max 0.1 | 5.59e-08 | 1.16e-08 | 5.65e-07 | 5.75e-08 | 1.15e-05 |
| dc_release_fired | min 4 | 8 | 6 | 6 | 8 | 8 |
| dc_release_36 | max 100 uA | 0.656 | 0.158 | 1.29 | 0.875 | 3.77 |
| dc_release_overvoltage | max 100 uA | 0.656 | 0.159 | 1.29 | 0.875 | 3.77 |
| dc_release_33 | max 100 uA | 0.187 | 0.105 | 0.342 | 0.213 | 1.22 |
| dc_release_30 | max 100 uA | 0.12 | 0.0651 | 0.159 | 0.144 | 0.527 |
| dc_release_50ohm | max 100 uA | 0.645 | 0.158 | 1.25 | 0.87 | 3.75 |
| live_hbm_clamp | max 5.0 V | 3.11 | 3.24 | 3.5 | 2.85 | 3.13 |
| live_hbm_clamp_mismatch | max 5.0 V | 3.1 to 3.13 | 3.11 to 3.41 | 3.49 to 3.51 | 2.76 to 2.98 | 3.12 to 3.15 |
| live_pulse_clamp | max 5.0 V | 5.29 | 5.88 | 5.87 | 5.23 | 5.23 |
| live_hbm_peak | max 6.5 V (stretch) | 7.92 | 8.16 | 8.24 | 7.56 | 7.74 |
| overvoltage_ripple | max 0.1 V | 1.00e-06 | 0 | 8.30e-05 | 0 | 1.16e-04 |
| hbm_negative_clamp | min -2.0 V | -0.858 | -0.931 | -0.744 | -0.93 | -0.743 |
<!-- results end -->

The corners are tt (tt, 3.3 V, 27 C, typical passives), ss_cold and ss_hot (ss, 3.0 V, -40 and 125 C, wcs passives, VDDL 1.08 V), and ff_cold and ff_hot (ff, 3.6 V, -40 and 125 C, bcs passives, VDDL 1.32 V). In that run every locked row was met at the five corners. The trigger ran on all 150 samples. The hold ran in 149 of 150 samples: ngspice stopped sample 15 at ff_cold as the pair fired. In the samples that ran, the hold's mean less 3 sigma is at least 3.94 V (ff_cold and ff_hot) and its mean plus 3 sigma at most 4.39 V (ss_cold), so hold_mismatch and hold_mismatch_high stay listed in signoff/pending. The same run stopped the step bench's ramp at tt, so level_speed, a row that is missed and listed at every corner, read no value in it (207 to 425 ns at the other four corners). Rows that are still missed (the level path speed and the live-rail pulses under 1 kV) are listed in signoff/pending with their best figures, and doc/design_notes.md and doc/attempts record the attempts on each.

The datasheet in doc/datasheet.md gives the ports, the corners, the minimum, typical and maximum of every row from the last sign-off run, and plots of the main benches. `make datasheet` writes it, and `make datasheet PLOTS=0` rewrites the text alone.

## Ports

| port | direction | domain | description |
|---|---|---|---|
| VDD | inout | 3.3 V | protected I/O rail, 3.0 to 3.6 V |
| VSS | inout | ground | common ground of both domains |
| VDDL | input | 1.2 V | core supply of the flag, 1.08 to 1.32 V |
| EOS_FLAG | output | 1.2 V | high while the clamp conducts. A supply edge to 3.9 V at fast MOS and 125 C can also pulse it high while the clamp stays off, most readily with VDDL low. |

## Blocks

Each block is one hand-written SPICE subcircuit under spice/, with the reason for each size beside its device. The top subcircuit bilevel_clamp in spice/bilevel_clamp.sp wires the detector, the thyristor, the clamp and the flag and carries the estimated wire loads and the string wells' junctions to the substrate, which neither the MOS model nor the extraction holds. The reverse diode sits in the drawn top (spice/bilevel_clamp_top.sp) and in the negative HBM bench, but the whole-clamp benches leave it out, because its junction stopped ngspice in 1 to 3% of the mismatch samples of the trigger ramp (doc/design_notes.md, Solver stops on the reverse diode).

| block | file | devices | function |
|---|---|---|---|
| detector | spice/detector.sp | RDET (rhigh, about 2.3 Mohm), two sg13_hv PMOS diodes at about twice their ZTC current, MTAIL (sg13_hv NMOS diode), MCUT and MCUTB (each two MTAIL units), a 60 fF MIM capacitor on DET | sets a trigger that moves under 0.1 V from -40 to 125 C and mirrors the string current into CUT and CUTB |
| thyristor | spice/thyristor.sp | MP, RG (rppd, 5.2 kohm), a 1.5 pF MIM capacitor on GATE, MFB, MBOOST, RBOOST, MFBB, and the boost kick: MKD, RKICK (rhigh, about 270 kohm) and CKICK (0.6 pF MIM) | regenerates above the trigger, drives GATE near the rail through an ESD pulse, lets go when the string current falls |
| clamp | spice/clamp.sp | 16 sg13_hv NMOS devices of ten 10 um fingers, L = 0.45 um | carries 0.67 A with the rail under 5.0 V |
| flag | spice/flag.sp | sg13_hv NMOS down-shifter, weak sg13_lv load, three sg13_lv inverters | raises EOS_FLAG while GATE is high |
| reverse_diode | spice/reverse_diode.sp | one diodevss_4kv of the kit's ESD diodes, VSS to VDD | carries a zap of VSS against VDD, 0.67 A with under 1 V across it |

In normal operation at 3.3 V and 27 C the string carries about 0.17 uA, DET sits a few hundred millivolts below VDD and GATE rests at VSS through RG. When the rail rises past the trigger, MP charges GATE, the clamp conducts, and MFB pulls DET down through MCUT while MFBB pulls BOOST down through MCUTB. Each mirrors the string current twice, so the pull-down holds only while the string still carries current, and the pair regulates the rail at its hold rather than stay on at the supply. During an ESD pulse MFBB also charges CKICK through MKD and RKICK for a few hundred nanoseconds, which holds MBOOST on and GATE near the rail, so the rail stays low under the pulse while the DC hold alone decides the release afterwards. MKD arms this kick only once CUTB passes its threshold, so a slow start of the pair on a supply edge does not run away. A 1.5 pF MIM capacitor on GATE keeps the clamp's own gate-drain coupling under the threshold of MFB on a 1 ns supply edge, and no capacitor couples the rail into TAP, so only the rail level starts the pair.

## Model

model/bilevel_clamp.sv is a real-number SystemVerilog model of the clamp for chip power-up and EOS simulations. It fires when the rail reaches the trigger voltage and then conducts (V - Vhold)/Ron, up to the current of the clamp with its gate at the rail. It lets go below the hold voltage, and otherwise draws a leakage that follows the rail and the temperature. EOS_FLAG follows the pair after the flag's own rise and fall delays. scripts/model_fit.tcl writes every parameter into bilevel_clamp_fit.svh from the block benches in bench/model/ at the same corner, and the module has no defaults.

| port | type | direction | description |
|---|---|---|---|
| VDD | real | input | rail voltage, V |
| VSS | real | input | ground voltage, V |
| VDDL | real | input | core supply, V; EOS_FLAG stays low while it is at or below VSS |
| I_VDD | real | output | current drawn from VDD, A |
| EOS_FLAG | logic | output | high while the pair conducts |

```
make model CORNER=ss TEMP=-40
```

This runs the block benches, the fit, the model testbench in Icarus (iverilog -g2012) and the whole-circuit trigger ramp at one corner, and prints the fitted parameters beside the transistors' figures. The testbench reads the trigger and the hold at 10 mA on 1 V/ms ramps and drives a 1 kV HBM current into 100 pF. It fails if EOS_FLAG does not rise and fall, or if any output is unknown. The model's trigger lies within 26 mV of the drawn leaves' at every corner (model_trigger in the results table).

## Layout

Each leaf is drawn by a short Magic Tcl script in layout/ from the kit's device generators, and layout/bilevel_clamp.tcl places the five leaves and draws the rails and the wires between them by hand. Each leaf has a configuration of its own in signoff/ with DRC, LVS, its extracted netlist and one row from a bench of that block with its neighbours as loads. The top has its own configuration, signoff/bilevel_clamp_top.toml, with DRC, LVS, the binding benches on its extracted netlist, and rows on the capacitance of DET, CUT and GATE. Every cell passes with zero DRC errors and an LVS match.

| cell | size | bench row |
|---|---|---|
| detector | 46.8 um x 33.0 um | string current at 3.3 V, at most 300 nA |
| thyristor | 70.9 um x 33.2 um | GATE level of the latched pair, at least 2.0 V |
| clamp | 61.9 um x 68.6 um | on resistance with wiring, at most 3 ohm |
| flag | 12.8 um x 13.0 um | flag delay, at most 10 ns |
| reverse_diode | 37.1 um x 17.8 um | forward drop at 0.67 A beside the clamp, at most 1.5 V |
| bilevel_clamp | 193.7 um x 82.2 um | the binding rows, and the load on DET, CUT and GATE |

VDD and VSS are Metal5 rails along the top and bottom edges of the top cell, and each lies over the clamp's bus bar for its whole length. The reverse diode sits right of the clamp with its VSS bar inside the VSS rail, and two 18 um Metal5 straps join its VDD bar to the VDD rail. Your chip-level route must meet each rail over the whole 58.5 um width of the clamp and the 37 um of the reverse diode, because 0.67 A needs 27 um of Metal1 to Metal5 at 25 mA/um. VDDL and EOS_FLAG are on Metal4 at the bottom edge, under the VSS rail.

```
make layout            # draw every cell into build/gds and print its size
make lvs               # match every cell and write its extracted netlist to build/pex
make pex CORNER=ff TEMP=125   # run the benches on the extracted and the schematic netlists side by side
make layout_png        # plot every cell into doc/layout
tclsh scripts/rule_check.tcl build/gds/*.gds   # LU.b and the wide-metal spacing rules
signoff run signoff/bilevel_clamp_top.toml     # the drawn top, about 7 minutes
```

The netlists in build/pex are Magic's extraction with each resistor body's capacitance moved to the resistor's ends, because Magic leaves it on a floating node, and with parallel fingers merged into devices of ten, which keeps each finger's geometry and runs the clamp's 160 fingers five times faster. The top's netlist also carries the string wells' junctions to the substrate, which scripts/well_junctions.tcl computes from the drawn wells with the kit's n-well diode. Magic finds no device in the kit's ESD diodes, so `make lvs` extracts the reverse diode and the top against copies of their schematics without it (build/wires), puts the diode back with scripts/esd_devices.tcl, and has the kit's KLayout deck match both cells in full through `signoff run --only lvs,pex`. The whole-clamp configuration runs every bench on the extracted leaves with estimated wires between them, and every row in the results table comes from it. signoff/bilevel_clamp_top.toml runs the binding benches on the extracted top. `make pex` runs the benches on the schematic leaves beside the extracted ones, and its run at ff_hot is recorded in doc/design_notes.md.

![bilevel_clamp](doc/layout/bilevel_clamp.png)

## Using it

You need ngspice 45, Icarus Verilog (iverilog and vvp), gnuplot for the datasheet's plots, the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2 with its compiled OSDI models and its Magic setup), Magic, a Python with the klayout module in $PYTHON_EXE, Tcl 8.6 with tcllib, GNU make and the `signoff` command. `signoff` is the project's sign-off tool: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in signoff/pending.

Run the benches at one point:

```
make sim CORNER=tt TEMP=27
make sim CORNER=ss TEMP=-40 VDD=3.0
make sim BENCH=hbm CORNER=ff TEMP=125 VDD=3.6
make sim BENCH=hbm CORNER=ff TEMP=125 EXTRACTED=1
```

`make sim` runs the hand-written schematic leaves. With EXTRACTED=1 it draws and extracts the leaves first and runs the same benches on them, as the sign-off does.

CORNER is the process (tt, ss or ff). TEMP and VDD pick the nearest locked corner and override its temperature and supply. Benches that set their own rail levels (the ramps, the overshoot, HBM, release, trigger and hold) ignore VDD.

Run the whole test, as CI does:

```
make test
```

This draws and matches every cell (`make lvs`), runs the rule check on them, runs `signoff run` on each configuration in signoff/, then the project's own tests, prints signoff/pending and ends with a line `N passed, M failed`. It takes about an hour on 8 cores.

A second configuration, signoff/bilevel_clamp_resistors.toml, runs the trigger, release, DC release, hold, supply-edge and overvoltage rows at three corners of its own, because the kit's resistor corners are independent of its MOS corners: fast MOS at 3.6 V and 125 C with typical passives (ff_typ_hot, every row must hold) and with wcs passives (ff_wcs_hot), and slow MOS at 3.0 V and -40 C with bcs passives (ss_bcs_cold). The hold moves with the absolute rhigh sheet resistance, so the rows at the two crossings are judged apart and listed in signoff/pending where they miss.

Two longer runs are kept outside CI. `make mc` runs 100 fixed-seed mismatch samples (MC_SAMPLES) of the trigger and the hold at every corner, the supply edges at ff_hot and ff_cold, the live-rail pulses at ss_cold and the DC release at ff_hot, and prints the lowest and highest sample of each figure. `make crossings` runs every bench at the resistor and supply crossings (fast MOS with wcs resistors hot, slow MOS with bcs resistors cold, fast and hot at 3.0 V, slow and cold) from sims/crossings.toml. Their results are recorded in doc/design_notes.md.

To refresh the results table above after a sign-off run:

```
tclsh scripts/results.tcl build/signoff/bilevel_clamp/spec/values.csv signoff/bilevel_clamp.limits.toml signoff/bilevel_clamp.toml --readme README.md --run "the sign-off run of DATE" --netlists "the five drawn leaves, extracted"
```

## Benches

Every bench in bench/ is a plain ngspice deck that instantiates bilevel_clamp with real loads. Supply edges enter through 10 ohm, ESD pulses through 1.5 kohm from a 1 kV source, each rail carries 100 pF, and EOS_FLAG drives one sg13g2_inv_1 and 20 fF. Clamp current is the IP's supply current, read through a sense source because extraction renumbers the devices. On the supply-edge benches (ramp_fast, ramp_slow, overshoot, edges) the current of an unfired copy of the clamp cell at the same rail voltage is taken off, so that its junction charge does not read as firing. On the drawn top the reverse diode's 0.1 pF then reads as clamp current, which overstates the edge peaks there. Each deck writes its waveforms, and scripts/figures.tcl computes the figures from them.

| bench | stimulus | figures |
|---|---|---|
| trigger | rail ramped at 1 V/ms from a 0.1 ohm source, stopped past the first 10 mA | vtrig_v |
| trigger_temp | the trigger ramp at -40 C and at 125 C in one deck | vtrig_cold_v, vtrig_hot_v, dvtrig_v |
| step | the trigger ramp, then a stiff rail stepped in 1 ns from 3.6 V to the trigger plus 0.3 V | vstep_v, fire_ns |
| hold | rail to 5.2 V, then down at 1 V/ms to 3.0 V, from a 0.1 ohm source and through 10 ohm, ended once both clamps are under 1 mA | vhold_v, vhold_supply_v |
| hbm | unpowered rail, 1 kV, 10 ns rise, 100 ns flat, 10 ns fall | vrail_50ns_v, vrail_peak_v, fire_ns, vdg_peak_v, ripple_v |
| hbm_negative | the hbm pulse at -1 kV, so VSS is zapped against VDD | vrail_50ns_v, vrail_min_v, det_vdd_max_v, det_vdd_min_v, gate_vss_max_v, gate_vss_min_v |
| release | pulses of 250, 400, 600, 800 V and 1 kV on a rail held at 3.6 V through 10 ohm, and 1 kV with VDDL off | iclamp_1us_ua, live_50ns_v, live_peak_v (worst pulse), live_1kv_50ns_v |
| live_hbm | the release bench's 1 kV pulse with VDDL up, alone and ended at 1.07 us, for the mismatch row | live_1kv_50ns_v |
| dc_release | 4.4, 4.7, 5.0 and 5.5 V for 10 us through 10 ohm, returned to 3.6 V in 0.1 us and in 10 us, 5.5 V returned to 3.3 and 3.0 V, and the 0.1 us returns through 50 ohm | fired, iclamp_36_ua (worst phase), iclamp_55_36_ua, iclamp_33_ua, iclamp_30_ua, iclamp_50ohm_ua |
| ramp_fast | 0 to 3.6 V in 10 ns | ipeak_ma, settle_na |
| ramp_slow | 0 to 3.6 V in 100 us | ipeak_ma, settle_na |
| overshoot | 0 to 3.9 V in 10 ns, 1 us at 3.9 V, down to 3.6 V | ipeak_ma, settle_na, gate_peak_v |
| edges | 0 to 3.6 V in 1, 2, 3 and 5 ns, and 0 to 3.9 V in 1 ns | ipeak_ma, settle_na, flag_ratio (worst edge) |
| overvoltage | 5.0 V for 30 us through 10 ohm, then 3.6 V | vclamp_v, ripple_v (last 15 us at 5.0 V), flag_low_v, irelease_ua |
| leak | rail to the corner supply, 100 us settle | irail_ua |
| function | both supplies up in 10 ns, the HBM pulse at 2 us, run to 4 us | fails, flag_delay_ns |
| model | the block benches of bench/model at the corner, the fit, the model in Icarus and the trigger ramp on the whole circuit | trigger_err_mv |
| wires (top configuration) | reads the extracted top's netlist | det_ff, cut_ff, gate_ff and their wire parts |

The quiet benches (ramp_fast, ramp_slow, overshoot, edges) first run a 1 us ramp to 3.6 V in the same deck. settle_na is the clamp current 2 us after the edge's top less the current of that unfired run at the same time, so a clamp that stays on fails it.
