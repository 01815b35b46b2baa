# bilevel-clamp

bilevel-clamp is a static-triggered power-rail ESD clamp for the 3.3 V I/O rail of an automotive sensor-interface chip on IHP SG13G2. It shunts a 1 kV HBM event (0.67 A) from VDD to VSS, stays off through supply edges from -40 to 125 C, releases on a live supply and raises EOS_FLAG in the 1.2 V core domain while it conducts.

The trigger is a voltage level, not an edge rate. A string of diode-connected sg13_hv PMOS devices and an rhigh resistor sense the rail, and a thyristor delay stage drives a multi-finger sg13_hv NMOS clamp close to the rail once the string current opens the pull-up. A 10 ns supply ramp below the trigger voltage therefore does not fire the clamp. SPICE cannot model snapback, so the clamp is designed as an actively driven FET only.

```
            DET, TAP                   GATE
 ┌──────────┐ ───────► ┌──────────────┐ ───────┬─────────► ┌───────┐
 │ detector │          │  thyristor   │        │           │ clamp │  VDD to VSS
 │ RDET,    │ ◄─────── │ MP RG MFB    │        │           └───────┘
 │ PMOS     │ MFB pulls│ MCUT, boost  │        │           ┌───────┐
 │ string,  │ DET down └──────────────┘        └─────────► │ flag  │ ──► EOS_FLAG
 │ MTAIL    │                                              └───────┘     (VDDL)
 └──────────┘
```

## Results

Every row of the specification and of this design at the typical corner and the four locked corners. The mismatch row gives the mean less and plus three sigma of 30 fixed-seed samples. Binding rows come from extracted transistors once the layout exists. Until then every figure below is from the schematic, with estimated wire loads and the kit's junction areas. The real-number model is not built yet, so its row is empty.

<!-- results begin: written by scripts/results.tcl -->
Figures from the sign-off run of 2026-12-24 (signoff run signoff/bilevel_clamp.toml), on the schematic netlists.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| trigger | min 4.0, max 5.0 V | 4.63 | 4.94 | 4.52 | 4.57 | 4.22 |
| trigger_mismatch | min 4.0 V | 4.6 to 4.66 | 4.91 to 4.96 | 4.48 to 4.55 | 4.54 to 4.59 | 4.17 to 4.25 |
| hbm_clamp | max 5.0 V | 2.89 | 2.98 | 3.37 | 2.59 | 2.95 |
| hbm_peak | max 6.5 V (stretch) | 6.17 | 6.08 | 6.69 | 5.78 | 6.4 |
| quiet_fast_peak | max 5 mA | 0.0763 | 1.68e-03 | 0.178 | 0.066 | 1.1 |
| quiet_fast_settle | min -100, max 100 nA | 7.26e-07 | 1.84e-10 | 1.90e-03 | 6.36e-10 | 1.10e-03 |
| quiet_slow_peak | max 5 mA | 1.48e-07 | 3.50e-11 | 1.24e-05 | 4.35e-09 | 3.04e-04 |
| quiet_slow_settle | min -100, max 100 nA | -6.00e-09 | -1.24e-12 | -1.92e-05 | -7.64e-10 | -8.90e-06 |
| quiet_overshoot_peak | max 5 mA | 0.212 | 7.87e-03 | 0.395 | 0.216 | 1.94 |
| quiet_overshoot_settle | min -100, max 100 nA | 1.67e-05 | 6.67e-10 | 0.0271 | 5.77e-08 | 0.274 |
| release | max 100 uA | 1.46e-04 | 3.43e-08 | 0.0126 | 4.27e-06 | 0.29 |
| leak_typical | max 0.2 uA | 0.0848 |  |  |  |  |
| leak_fast_hot | max 10 uA |  |  |  |  | 5.45 |
| function_typical | max 0 | 0 |  |  |  |  |
| function | max 0 | 0 | 0 | 0 | 0 | 0 |
| flag_delay | max 20 ns (stretch) | 3.44 | 5.19 | 2.55 | 4.43 | 2.4 |
| model_trigger | min -60, max 60 mV |  |  |  |  |  |
| hold | min 3.6 V | 4.39 | 4.81 | 4.12 | 4.39 | 3.77 |
| dc_release_fired | min 3 | 3 | 3 | 3 | 3 | 3 |
| dc_release_36 | max 100 uA | 1.48e-04 | 3.49e-08 | 0.0127 | 4.34e-06 | 0.301 |
| dc_release_33 | max 100 uA | 1.26e-04 | 2.86e-08 | 0.0107 | 3.54e-06 | 0.192 |
| dc_release_30 | max 100 uA | 1.08e-04 | 2.35e-08 | 9.59e-03 | 2.89e-06 | 0.161 |
| live_hbm_clamp | max 5.0 V | 3.74 | 4.8 | 3.53 | 4.11 | 3.26 |
| live_hbm_peak | max 6.5 V (stretch) | 7.45 | 7.83 | 7.49 | 7.35 | 7.05 |
<!-- results end -->

The corners are tt (tt, 3.3 V, 27 C, typical passives), ss_cold and ss_hot (ss, 3.0 V, -40 and 125 C, wcs passives, VDDL 1.08 V), and ff_cold and ff_hot (ff, 3.6 V, -40 and 125 C, bcs passives, VDDL 1.32 V). Two rows miss at the crossings of MOS and resistor corners, which are not among the locked corners. They are listed in signoff/pending and described in doc/design_notes.md.

## Ports

| port | direction | domain | description |
|---|---|---|---|
| VDD | inout | 3.3 V | protected I/O rail, 3.0 to 3.6 V |
| VSS | inout | ground | common ground of both domains |
| VDDL | input | 1.2 V | core supply of the flag, 1.08 to 1.32 V |
| EOS_FLAG | output | 1.2 V | high while the clamp conducts |

## Blocks

Each block is one hand-written SPICE subcircuit under spice/, with the reason for each size beside its device. The top subcircuit bilevel_clamp in spice/bilevel_clamp.sp wires the four blocks and carries the estimated wire loads.

| block | file | devices | function |
|---|---|---|---|
| detector | spice/detector.sp | RDET (rhigh, about 3 Mohm), three sg13_hv PMOS diodes, MTAIL (sg13_hv NMOS diode), MIM capacitors of 60 fF on DET and 25 fF on TAP, estimated well junctions | sets the trigger at 0.16 to 0.34 uA of string current and mirrors the string current to the thyristor |
| thyristor | spice/thyristor.sp | MP, RG (rppd, 5.2 kohm), MFB, MCUT, MBOOST, RBOOST, MFBB | regenerates above the trigger, drives GATE near the rail, lets go when the string current falls |
| clamp | spice/clamp.sp | 16 sg13_hv NMOS devices of ten 10 um fingers, L = 0.45 um | carries 0.67 A with the rail under 5.0 V |
| flag | spice/flag.sp | sg13_hv NMOS down-shifter, weak sg13_lv load, three sg13_lv inverters | raises EOS_FLAG while GATE is high |

In normal operation at 3.3 V and 27 C the string carries about 84 nA, DET sits a few hundred millivolts below VDD and GATE rests at VSS through RG. When the rail rises past the trigger, MP charges GATE, the clamp conducts, and MFB and MFBB pull DET and BOOST down through MCUT. MCUT mirrors the string current twenty times, so the pull-down holds only while the string still carries current. The pair therefore lets go 0.13 to 0.45 V below the trigger (sign-off run, schematic). On an ESD edge the MIM capacitor lifts TAP and the clamp's own gate-drain capacitance lifts GATE within a few nanoseconds, which fires the pair before the string has settled.

## Using it

You need ngspice 45, the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2 with its compiled OSDI models), Tcl 8.6 with tcllib, GNU make and the `signoff` command. `signoff` is the project's sign-off tool: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in signoff/pending.

Run the benches at one point:

```
make sim CORNER=tt TEMP=27
make sim CORNER=ss TEMP=-40 VDD=3.0
make sim BENCH=hbm CORNER=ff TEMP=125 VDD=3.6
```

CORNER is the process (tt, ss or ff). TEMP and VDD pick the nearest locked corner and override its temperature and supply. Benches that set their own rail levels (the ramps, the overshoot, HBM, release, trigger and hold) ignore VDD.

Run the whole test, as CI does:

```
make test
```

This runs `signoff run` on each configuration in signoff/, then the project's own tests, prints signoff/pending and ends with a line `N passed, M failed`. It takes about four minutes on 8 cores.

Two longer runs are kept outside CI. `make mc` runs 30 fixed-seed mismatch samples of the trigger at every corner and of the overshoot at ff_hot. `make crossings` runs every bench at the resistor and supply crossings (fast MOS with wcs resistors hot, slow MOS with bcs resistors cold, fast and hot at 3.0 V, slow and cold) from sims/crossings.toml. Their results are recorded in doc/design_notes.md.

To refresh the results table above after a sign-off run:

```
tclsh scripts/results.tcl build/signoff/bilevel_clamp/spec/values.csv signoff/bilevel_clamp.limits.toml signoff/bilevel_clamp.toml --readme README.md --run "the sign-off run of DATE"
```

## Benches

Every bench in bench/ is a plain ngspice deck that instantiates bilevel_clamp with real loads. Supply edges enter through 10 ohm, ESD pulses through 1.5 kohm from a 1 kV source, each rail carries 100 pF, and EOS_FLAG drives one sg13g2_inv_1 and 20 fF. Clamp current is the sum of the drain currents of the 16 clamp devices. Each deck writes its waveforms, and scripts/figures.tcl computes the figures from them.

| bench | stimulus | figures |
|---|---|---|
| trigger | rail ramped at 1 V/ms through 10 ohm, stopped past the first 10 mA | vtrig_v, istring_33_na, istring_trig_na |
| hold | stiff rail to 5.2 V, then down at 1 V/ms | vhold_v |
| hbm | unpowered rail, 1 kV, 10 ns rise, 100 ns flat, 10 ns fall | vrail_50ns_v, vrail_peak_v, fire_ns, vdg_peak_v, ripple_v |
| release | the HBM pulse on a rail held at 3.6 V through 10 ohm | iclamp_1us_ua, live_50ns_v, live_peak_v |
| dc_release | the pair fired three times from 5.5 V through 10 ohm, the supply returned to 3.6, 3.3 and 3.0 V | fired, iclamp_36_ua, iclamp_33_ua, iclamp_30_ua |
| ramp_fast | 0 to 3.6 V in 10 ns | ipeak_ma, settle_na |
| ramp_slow | 0 to 3.6 V in 100 us | ipeak_ma, settle_na |
| overshoot | 0 to 3.9 V in 10 ns, 1 us at 3.9 V, down to 3.6 V | ipeak_ma, settle_na, gate_peak_v |
| leak | rail to the corner supply, 100 us settle | irail_ua |
| function | both supplies up in 10 ns, the HBM pulse at 2 us, run to 4 us | fails, flag_delay_ns |

## Not built yet

The real-number SystemVerilog model and its fit, the Magic layout, LVS, extraction, the rule-measuring script, the datasheet, the model and layout faults, and the make targets layout, lvs, pex, model and datasheet are not built yet. Each stands in signoff/pending with its reason.
