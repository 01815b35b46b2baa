# Design notes

Each note gives a failure met while designing bilevel-clamp, its cause and its fix. Figures are from schematic simulations in ngspice 45 with the IHP SG13G2 models, at the corner named. Runs named "exploration" were made with plain ngspice decks outside the project and are not reproducible from it. The others can be repeated with the command given.

## Solver stops on the clamp gate

The first HBM runs stopped with "timestep too small" on the clamp's gate node at reltol=1e-4, and later on the PSP internal gate node of the clamp (`#GP`) in the release and function benches at ff_hot and ss_cold. The cause was the clamp drawn as one 160-finger device. Its PSP gate node is nearly a short to GATE, which makes the system stiff. The same device also gave a wrong drain current: at Vgs = 0.6 V and Vds = 4.7 V it conducted 22.9 mA, where 16 devices of 10 fingers each, with the same 10 um fingers, conducted 2.3 mA (exploration, tt, 27 C). At Vgs = 1.2 V the two agree within 0.5%.

The clamp is now 16 devices of ten fingers. With it the eight-corner set of transient benches ran without a stop at reltol=1e-3 (exploration, 56 runs). The trigger came out 0.17 V higher than with the 160-finger device, because the weak-inversion current of the single device had been too large.

## Trigger bench stops at the latch

The trigger bench then stopped with "timestep too small" on node vdd in 1 of 150 mismatch runs, at the moment the pair regenerates and the clamp discharges the 100 pF rail, and the hold bench stopped on VDDL when the pair let go. The trigger and hold benches now take a maximum step of 0.5 us, a relative tolerance of 1e-4 and a 100 Gohm shunt on every node (`rshunt`), and every bench puts 100 pF on VDDL as on VDD. Other benches stay at 1e-3, because 1e-4 stopped the HBM bench at six of eight corners. The failure is sensitive to small changes of the circuit, so a stop of this kind after a later change should be read as a solver fault first.

With the 1.5 pF capacitor on GATE the trigger bench stopped again, in 1 of 150 mismatch samples at tt and once at ff_hot, at the start of regeneration. The trigger, trigger_temp and step ramps now add abstol=1e-10 and vntol=1e-5 and cap the step at 0.2 us, which ran 40 of 40 fixed-seed samples of the failing case without a stop (exploration). The hold bench stopped whenever its stiff rail went through a 1 mohm resistor to share a deck with the 10 ohm run, so it now runs one clamp on the ideal source and one through 10 ohm in the same transient.

With MCUT at eight times, the pair regulates instead of latching, and the solver stopped on other releases: the hold bench at ff_cold and ff_hot, the dc_release bench at tt and ff_hot, and the release bench in 2 to 3 of 32 mismatch samples at ss_cold (on the clamp's PSP gate node at the pulse edge). Every deck now runs with abstol=1e-10 and vntol=1e-5, the hold ramp caps its step at 0.2 us and integrates with the trapezoidal rule (gear stopped at ff_cold in CI), dc_release at 50 ns and release at 0.5 ns. Each of these passed its failing case, and the release bench passed 32 of 32 fixed-seed samples at ss_cold (exploration). The failures are sensitive to small changes, so a new stop should be read as a solver fault first.

The hold bench still stopped in 8 of 150 mismatch samples once it carried a mismatch row. Its two clamps shared one VDDL, so the release of one flag stage disturbed the other clamp at its own release. Each clamp now has its own core supply. Tighter tolerances only moved the stops to other samples: reltol=1e-4 stopped 13 of 150, and the trapezoidal rule and smaller steps each failed a different few. Raising the iteration limit of a time point from 10 to 100 (itl4=100) ran all 13 failing cases and the one failing trigger sample without a stop at reltol=1e-3 (exploration), so every deck now runs with it, and the trigger and hold ramps drop their own reltol=1e-4. The hold bench then still stopped in 4 of 150 samples as its stiff clamp fired, so that clamp now sits on a 0.1 ohm source, which bounds the current of the regeneration. The trigger ramp from a 1 mohm source also stopped as the pair regenerated. A 0.1 ohm source reads 1 mV under the 1 mohm figure (exploration).

The hold bench still stops in 1 to 4 of 30 mismatch samples at tt, ff_cold and ff_hot, at the firing or the release of the pair. Four settings were each run on the 30 samples of every corner: the trapezoidal rule, trtol=1, gmin=1e-10, and the present deck. Each ran the cases that had failed before and stopped in a similar share of other samples, so the stop follows the sample's operating point and no setting removed it. The rows hold_mismatch and hold_mismatch_high stand in signoff/pending with the figures of the corners where every sample ran. The five nominal hold runs did not stop in any sign-off or bench run of the present circuit.

## Solver stops follow the flag's buffer

The hold bench was run on its 30 fixed-seed samples at all five corners (150 runs, schematic, exploration decks made from the sign-off run's decks) with one change at a time. Every run that stopped did so as the pair fired or let go, and ngspice's debug output showed NaN node voltages in the rejected iterations.

| change | runs stopped of 150 |
|---|---|
| present deck (sign-off run) | 5 |
| no 100 Gohm shunt | 12 |
| RDET and RBOOST as eight and four rhigh segments in series | 9 |
| abstol 1e-12 | 8 |
| first-order gear | 9 |
| half latch on SHIFT (weak sg13_lv PMOS from BUF1) | 3 |
| 2 fF of wire on SHIFT, BUF1 and BUF2 | 4 |
| flag buffer drawn with sg13_hv devices | 3 |
| kit antenna diodes on SHIFT | 8 of the first 43, stopped for time |
| bench load inverters on EOS_FLAG removed | 5 |
| flag buffer removed (SHIFT kept) | 0 |
| flag removed | 0 |

The stops need the three-stage buffer on SHIFT, even where the buffer does not switch during the event, and no setting or change of the buffer removed them. SHIFT is a node of a few uA and 13 fF, so a Newton step on GATE moves it by volts, and the buffer passes that on. The flag stays as designed, because the specification asks for an sg13_lv buffer on EOS_FLAG and the stops are a property of the solver. Moving MCUT into the detector reordered the netlist and made 1 of 30 trigger samples at tt stop (sign-off command `signoff sim signoff/bilevel_clamp.toml trigger --corner tt`), where none had before. The mismatch rows whose samples stop stay in signoff/pending with the figures of the samples that ran.

A flag with hysteresis on SHIFT was tried: a second weak sg13_lv load unit, gated by EOS_FLAG, doubled the pull-up of SHIFT while the flag was low, and one sg13_lv inverter drove EOS_FLAG. In the clean-clone run of the whole clamp with it, EOS_FLAG rose to 0.1225 V during the 10 ns power-up at ss_cold, over the 0.108 V (10% of VDDL) that the function bench allows, and 2 of 150 hold samples still stopped the solver (ff_cold), so the flag stays as landed and the hold mismatch rows stay in signoff/pending.

## Solver stops on the reverse diode

With the reverse diode in the whole clamp, gear integration stopped the solver as the pair regenerated, and ngspice named the diodevss_4kv instance: 4 of 30 hold samples at tt (also with a 0.05 us step cap) and 1 to 2 of 30 trigger samples at ss_cold (also with a 0.1 us step cap, a 1e-11 S gmin or the trapezoidal rule with reltol 1e-4 on one sample of thirty in another set). The kit's diode has a 200 ohm per unit area series resistance and 66 fF of junction, a node of about 0.2 ps. The trapezoidal rule ran all 30 hold samples at tt, and with reltol 1e-4 all 30 trigger samples at ss_cold (`signoff sim signoff/bilevel_clamp.toml hold --corner tt --samples 30` and `trigger --corner ss_cold --samples 30` on copies, drawn leaves, with the trial flag of the note above), so the hold deck now uses it. In the clean-clone run it still stopped 4 of 150 trigger samples (at tt) and the model bench's trigger ramp at tt, so the rule moves the stops rather than removing them. With the diode out of the whole clamp, the trapezoidal rule with a 0.1 us cap still stopped 2 of 30 trigger samples at ff_cold, and the trigger and trigger_temp ramps now run with gear at reltol=1e-3, 200 iterations a time point and a 0.1 us cap, which ran those two samples and the model bench's ramp at tt. The seeds are fixed, so a stop repeats on the same sample until the deck or the netlist changes.

The stops repeat on fixed seeds, so the clean-clone run would fail the locked trigger_mismatch row on whichever samples stop. The whole-clamp benches therefore leave the reverse diode out: spice/bilevel_clamp.sp wires the four other leaves, the drawn top (spice/bilevel_clamp_top.sp and signoff/bilevel_clamp_top.toml) and the hbm_negative bench carry the diode, and the supply-edge benches take off an unfired copy of the clamp cell alone. The diode changed the leakage at ff_hot by 0.006 uA and the edge peak at ff_hot by under 0.001 mA when it was in the whole clamp (see Reverse diode above), so the rows it leaves are those of the drawn circuit within those figures. This stays listed in signoff/pending until the stops are mended.

## Solver stops at the pair's switching

The clean-clone CI run of the split cut (36.5 minutes on 8 cores) ended SIGNOFF FAIL on the whole clamp: ngspice stopped 11 of the 155 hold runs, the nominal run at ss_cold among them (a locked row), and 1 of the 155 trigger runs (ff_hot, sample 28). Every stop read "timestep = 1.25e-19", one eighth of ngspice's smallest step, so the Newton iteration failed at every step size down to 1e-18 s from the last accepted point. With `set ngdebug` the rejected iterations of the ss_cold hold have NaN on the first node checked, so a device evaluation gives NaN near the switching, and a smaller step does not help. Sparse 1.3 in place of KLU stopped both cases that were tried. The kit's r3_cmc resistors run with self-heating off, which ties their thermal node with 1e6, so they are not a floating node. At the trigger stop (4.5642 V, 0.38 mA) GATE was at 0.35 V and SHIFT still at 1.31 V, so that stop comes before the flag switches. The hold stops come as the pair fires on the 0.1 ohm rail (near 90 us) or lets go on the 10 ohm rail (near 1.15 ms).

On trigger sample 28 at ff_hot, gear at reltol 1e-3 stopped with 200 or 1000 iterations a time point and with a 1e-11 S gmin. The trapezoidal rule, reltol 1e-4, a 0.05 us cap, backward Euler, a 1 ohm source, no 100 Gohm shunt and the flag left out each ran it. On the ss_cold hold and sample 10 of ff_cold, gear, gear at reltol 1e-4 and the trapezoidal rule at reltol 1e-4 each ran both. Across the whole set, gear at reltol 1e-4 on the hold stopped 10 of the first 97 runs, the nominal ss_cold among them, against 11 of 155 for the trapezoidal rule. These runs were made from the sign-off run's decks, on the drawn leaves.

A ladder was then built that ran a stopped deck again with backward Euler, then with the trapezoidal rule at reltol 1e-4, as a command bench. It ran every trigger sample and all but one hold sample. But signoff voids a run whose command prints an ngspice stop, as its rule for decks says ("any ngspice error voids a run"). A run that takes its figure from the second setting is a run that stopped, so the ladder was dropped.

The decks now are:
- The trigger and trigger_temp ramps run with gear at reltol 1e-4, as the tool notes advise for SG13G2.
- The hold ramp keeps the trapezoidal rule. It now stops once both clamps are under 1 mA on the falling ramp, a tenth of the 10 mA that the figure reads, which shortens the nominal run at ss_cold from 2.32 ms to 1.02 ms of ramp. The hold reads 4.32312 V there either way.

With these decks (`signoff sim` of trigger and trigger_temp, hold and the top's and the resistor configuration's trigger and hold, drawn leaves), every nominal run went through at every corner of the three configurations. The trigger ramp at reltol 1e-4 ran all 155 runs of the whole clamp (nominal and 30 samples at each of the five corners), sample 28 at ff_hot included, and the model bench's ramp ran at all five corners (model_trigger -2.2 to 26 mV). The trigger read within 0.2 mV of the reltol 1e-3 figures at the nominal corners (4.6425 V at tt, 4.5803 V at ff_hot).

The hold mismatch rows stay in signoff/pending. In the clean-clone run with these decks, 9 of the 150 hold samples stopped (7 at ff_cold, 1 at ss_hot, 1 at tt) and no nominal run did.

Most of those stops have a cause in the circuit. Sample 10 at ff_cold was rerun from its sign-off deck with the flag's nodes saved. It stopped as the 10 ohm clamp let go at 9.4 mA, with GATE at 0.68 V falling by 0.08 mV per 0.1 us. SHIFT, BUF1 and BUF2 all sat at 0.66 to 0.70 V, half of VDDL, and EOS_FLAG was falling through 0.73 V. So the three inverters were all in their high-gain region at once, driven by an input that barely moved.

The reason is that the flag trips where the clamp holds. MSHIFT and the clamp are both sg13_hv NMOS. MSHIFT (1 um) meets the few uA of MLOAD at about the same current density as the clamp's 1600 um at 10 mA, so GATE in the hold state is the flag's own threshold, and EOS_FLAG is undecided while the clamp holds.

A schematic probe made MSHIFT eight times wider (w=8u), so that the flag trips at a lower GATE (`signoff sim signoff/bilevel_clamp.toml hold --corner ff_cold --samples 30 --schematic` on a copy):

| flag | hold runs stopped at ff_cold, of 31 | stops as the pair let go | stops as it fired |
|---|---|---|---|
| as drawn (MSHIFT 1 um) | 8 | 7 | 1 |
| MSHIFT 8 um | 3 | 0 | 3 |

On the same schematic copy with MSHIFT at 8 um, the function bench failed no step at the five corners, with the power-up glitch step included. The flag delay fell from 3.6 to 5.8 ns to 1.9 to 3.9 ns. The worst EOS_FLAG on the supply edges stayed at 1.2e-5 of VDDL (ff_hot) (`signoff sim signoff/bilevel_clamp.toml function edges --corner C --samples 0 --schematic`). The mend is a flag whose threshold lies well below GATE in the hold state, or one with hysteresis. The flag was redrawn with MSHIFT at 8 um, because the power-up glitch (0.086 V of 0.108 V at ss_cold) and the edge rows were the costs to watch: a wider MSHIFT adds drain capacitance on SHIFT, and a lower threshold lets a coupled GATE reach it sooner. The figures of the drawn flag follow the make sim runs below.

`make sim CORNER=tt TEMP=27` and `make sim CORNER=ss TEMP=-40 VDD=3.0` were run on clean clones of commit e7c0b39. They run the schematic leaves with 30 samples on the mismatch benches, and took 6 minutes each. Both mark level_speed and live_pulse_clamp as listed misses, and the model bench ran at both. Both still end in a failure from solver stops. At tt, 1 of 30 trigger samples stopped at 4.64 V as the pair began to regenerate, with SHIFT still high, and 2 of 30 hold samples stopped; 2 of 17 benches failed. At ss_cold, 1 of 30 hold samples stopped; 1 of 17 benches failed. make sim counts a listed row that was not measured as a failure, where signoff counts it as open.

The flag is now drawn with MSHIFT at 8 um, as four 2 um fingers whose gates the generator joins above and below. It sits left of the load, so the flag cell grew from 11.1 um to 12.8 um wide and kept its 13.0 um height. Its ports did not move, and the top wires to them as before. The flag's own configuration passes with a block delay of 0.17 to 0.31 ns (`signoff run signoff/flag.toml`). On the drawn leaves the function bench failed no step at the five corners (`signoff sim signoff/bilevel_clamp.toml function edges --corner C --samples 0 -j 2`). The power-up column is the peak of EOS_FLAG before the pulse in the function bench's waveform.

| corner | function steps failed | flag delay | worst EOS_FLAG on the edges, of VDDL | EOS_FLAG at power-up | function bench limit |
|---|---|---|---|---|---|
| tt | 0 | 1.50 ns | 5.6e-8 | 0.083 V | 0.120 V |
| ss_cold | 0 | 1.62 ns | 1.2e-8 | 0.107 V | 0.108 V |
| ss_hot | 0 | 1.78 ns | 5.6e-7 | 0.079 V | 0.108 V |
| ff_cold | 0 | 1.26 ns | 5.7e-8 | 0.084 V | 0.132 V |
| ff_hot | 0 | 1.53 ns | 1.15e-5 | 0.062 V | 0.132 V |

The power-up glitch at ss_cold rose from 0.086 V to 0.107 V and now passes by about 1 mV. The wider device adds drain and overlap capacitance on SHIFT, so the bootstrap MIM lifts SHIFT less during the 10 ns power-up.

With the drawn 8 um MSHIFT, all 31 hold runs at ff_cold went through, where 7 had stopped, and hold_mismatch read 3.94 V there. The decks were then run on every mismatch sample of the whole clamp (`signoff sim signoff/bilevel_clamp.toml trigger hold live_hbm --samples 30`, drawn leaves). The hold with the trapezoidal rule stopped 3 of the first 92 runs, all as the pair fired on the 0.1 ohm rail near 90 us. The trigger at a 0.1 us cap stopped the nominal run at ss_cold at 4.726 V, as the pair began to regenerate. On those cases gear at reltol 1e-4 (hold) and a 0.05 us cap (trigger) each ran, and so did the trapezoidal rule at reltol 1e-4, so the decks now use the first two. With them the trigger ran all 155 runs, and the hold stopped 1 of 155 (sample 15 at ff_cold, as the 10 ohm clamp fired). The 0.05 us cap doubles the trigger ramp's run time.

## Sign-off run time

The clean-clone CI run took 37 minutes on 8 cores against a 30-minute aim. Most of the time went to the whole clamp's 155 hold, 155 release and 155 trigger runs, each 25 to 30 s of one core. Two of them did more than their rows need:

- The hold ramp ran on to 3.0 V after both clamps had let go. It now ends once both are under 1 mA on the falling ramp.
- The release bench ran all six pulses to 2.2 us on every mismatch sample, although its one mismatch row, live_hbm_clamp_mismatch, reads the rail 50 ns into the 1 kV pulse alone. That row now reads a bench of its own, live_hbm, which runs the same 1 kV pulse with VDDL up and ends at 1.07 us, in about 5 s. The release bench runs at the five nominal corners only. live_hbm reads 3.2409 V at ss_cold, where the release bench's 1 kV run read 3.24 V.

The reltol of 1e-4 on the trigger ramps adds to their run time. In clean-clone CI runs, the whole clamp's spec check took 1,723 s before these changes, with other simulations sharing the machine, and 912 s after, with none. The whole CI run took 36.5 and 21.4 minutes (the latter at commit e7c0b39).

With the flag's 8 um MSHIFT, the trigger ramps need a 0.05 us step cap (see Solver stops at the pair's switching). That doubles the 155 trigger runs, and the clean-clone CI run of commit bc8de72 took 32.9 minutes, with the whole clamp's spec check at 1,528 s. The trapezoidal rule at reltol 1e-4 with the 0.1 us cap also ran the ss_cold ramp that had stopped, and it would keep the run near 22 minutes, but it has not been run on every sample. The same CI run stopped the step bench's trigger ramp at tt (0.2 us cap), so level_speed read no value there. That row is listed as missed in any case.

## MP leaks at ff_hot

With MP at 40 um the leakage at 3.6 V, 125 C, ff was 25.5 uA against 10 uA (exploration). At that corner DET sits only 0.53 V below VDD at 3.6 V, because the detector is soft, and MP's subthreshold current into RG is the leakage. MP was cut to 10 um and RG doubled to 5.2 kohm, so that a smaller MP current reaches the clamp threshold. Leakage fell to 9.7 uA.

## Soft detector

With a 1.1 Mohm rhigh segment at the foot of the string, trigger and leakage could not both be met (exploration, eleven variants of MP width and length, RG, RDET and string length). A trigger under 5.0 V at ss_cold always came with more than 10 uA at ff_hot. The segment's drop is linear in the string current, so it added 0.44 V per e-fold of current and flattened the detector.

The segment is replaced by MTAIL, a diode-connected sg13_hv NMOS, which adds tens of millivolts per decade. MCUT mirrors it. Leakage at ff_hot fell to 5.45 uA and at tt to 0.085 uA (sign-off run, schematic), and the string current at 3.3 V, 27 C is 84 nA against 239 nA at the trigger.

## Mirror ratio

With MCUT twice MTAIL, the pull-down of DET was limited to twice the string current, which collapses as DET falls. Under HBM the rail sat at 5.3 to 5.6 V at 50 ns against 5.0 V, and the function bench failed step 3 at three corners (exploration). A ratio of 40 (MCUT 80 um) held the clamp on with the rail at 2.6 to 3.4 V.

A review of the changed plan then found that at ff_hot, with the ratio at 40, a pair fired by a DC overvoltage settles half on (about 29 mA) when the supply returns to 3.6 V through 10 ohm. The stiff-rail hold bench cannot see this, because a stiff rail does not sag. With the well junctions of the next note in the schematic, the release bench showed the same state at ff_hot (27 mA one microsecond after the pulse, exploration). At a ratio of 20 (MCUT 40 um) the pair lets go at every locked corner, and the new dc_release bench checks it at 3.6, 3.3 and 3.0 V (at most 0.30 uA, sign-off run). A ratio of 10 lost the function bench's step 3 at ss_cold (exploration).

## Well junctions

Each string device sits in its own n-well tied to its source, so its well junction to the substrate loads DET, n1 or n2. The PSP model has no well diode, and Magic's extraction of the kit leaves n-wells out, so no netlist carried it. The kit's n-well junction model gives 14 fF at 0 V and 8 fF at 3 V for a 2.3 um x 5.9 um well. With these junctions in the schematic, the 3.9 V overshoot fired the clamp at tt, ss_hot and ff_hot (up to 187 mA) and the 10 ns ramp fired it at ff_hot (exploration).

The detector now carries a 10 fF estimate on each of the three nodes, and a 60 fF MIM capacitor from VDD to DET keeps DET on VDD through the edge. The overshoot peak is back to 1.94 mA at ff_hot (sign-off run). Tying the string wells to VDD instead removed the coupling but added body effect, which spread the trigger from 4.14 to 5.18 V over the corners with two devices and above 5.5 V with three (exploration). By hand, RDET (about 4.3 Mohm at ss_cold) times the capacitance of DET (about 125 fF) is now about 0.5 us, over the plan's 0.4 us. The release rows still hold at ss_cold (3.4e-8 uA).

## Slow firing under HBM

The first cut fired 10 to 14 ns after the clamp passed 10 mA and let the unpowered rail peak at 7.2 to 8.2 V (sign-off run, schematic). MCUT waited for the string to charge its wells before it could conduct, and MP alone charged the 3 pF gate. Two changes brought the firing time to 1.9 to 2.2 ns and the peak to 5.8 to 6.7 V (sign-off run after the well-junction fix). A 25 fF MIM capacitor from VDD to TAP opens MCUT within the first nanoseconds of an edge. A boost pull-up MBOOST, whose gate rests exactly at VDD through RBOOST, charges GATE once MFBB pulls BOOST down. Neither changed the quiet rows, whose worst peak stayed under 2 mA (overshoot, ff_hot).

The peak still misses the 6.5 V stretch row at ss_hot (6.69 V). On the live 3.6 V rail the HBM edge rises at about 0.67 V/ns, so the coupled paths do less, and the peak is 7.1 to 7.8 V. There DET follows VDD through its 60 fF to VDD, which the string cannot pull down at that rate, so firing waits for the rail level. Both rows are stretch rows and stand in signoff/pending.

## Resistor crossings

`make crossings` runs every bench at fast MOS with wcs resistors at 125 C (ff_wcs_hot), slow MOS with bcs resistors at -40 C (ss_bcs_cold), fast and hot at 3.0 V, and slow and cold. The last two pass every binding row. The first two miss (schematic, with the well junctions):

| crossing | trigger | hold | other rows missed |
|---|---|---|---|
| ff_wcs_hot | 3.72 V | 3.37 V | quiet_fast_peak (147 mA), quiet_overshoot (219 mA), release and dc_release_36 (about 31 mA), leak (21.7 uA), function (4 steps) |
| ss_bcs_cold | 5.29 V | never fires at 5.2 V | none |

The rhigh sheet resistance of the kit spans 1020 to 1700 ohm/sq from bcs to wcs, a factor of 1.67. The string current at the trigger is u_t / RDET, so it moves by the same factor, and the three ZTC-biased string devices move the trigger by about 0.25 V each. At ff_wcs_hot the trigger falls under the 3.9 V overshoot and the hold under 3.6 V, so the pair fires on supply edges and stays latched.

These attempts did not close the gap (exploration, seven corners each, before the well junctions were added):

| attempt | trigger range over the seven corners |
|---|---|
| MTAIL with MCUT at 40 times, string 0.5 um / 3.5 um | 3.72 to 5.29 V |
| 1.1 Mohm rhigh segment above MTAIL, string 0.5 um / 3 um | 3.84 V to no trigger by 5.5 V |
| 2.2 Mohm rhigh segment above MTAIL, string 0.5 um / 2.5 um | 3.95 V to no trigger by 5.5 V |
| four string devices of 1 um / 1 um in weak inversion | 3.42 V to no trigger by 5.5 V |

A segment whose drop scales with RDET makes part of the trigger a resistor ratio, but it softens the detector again. A weak-inversion string is less sensitive to the current, but its trigger fell from 4.62 V at ff_cold to 3.76 V at ff_hot, about 1.3 mV/K per device. Both crossings stand in signoff/pending. The first cut, with an rhigh foot segment, gave 4.07 V at ff_wcs_hot and 5.29 V at ss_bcs_cold.

After the edge fix, `make crossings` was run again on every bench at ff_wcs_hot, and on the trigger and trigger_temp benches at ss_bcs_cold, before it was stopped for time. ff_hot_low and ss_cold were not rerun. At ff_wcs_hot the trigger is 3.72 V and the hold 3.38 V (3.16 V on a 10 ohm supply), so the 1 ns and 10 ns edges to 3.9 V fire the clamp (214 mA) and it stays on at 3.6 V: release 16.2 mA, dc_release 25 to 32 mA, leakage 21.7 uA, and two failed steps of the function bench. The 10 ns and 100 us ramps to 3.6 V and the 1 to 5 ns edges to 3.6 V stay quiet there, where the ramp had fired at 147 mA before. At ss_bcs_cold the trigger is 5.28 V (mean plus three sigma 5.32 V), and the temperature term is -0.53 V at ff_wcs_hot and -0.21 V at ss_bcs_cold.

`make crossings` was run again on every bench at all four crossings with the two-device detector (schematic, 2026-12-24). Fast and hot at 3.0 V and slow and cold pass every binding row. They miss only rows that are already listed (live_pulse_clamp, level_speed, the stretch peaks) and the hold mismatch rows, whose runs stop the solver as at the locked corners.

| crossing | trigger | hold | rows missed |
|---|---|---|---|
| ff_wcs_hot | 3.90 V | 3.38 V | the 1 ns and 10 ns edges to 3.9 V fire the clamp (40 mA) and it stays on at 3.6 V, release 15.6 mA, dc_release 17.0 mA (5.0 mA through 50 ohm), leakage 18.9 uA, two failed steps of the function bench, temperature term -0.16 V |
| ss_bcs_cold | 5.18 V (mean plus 3 sigma 5.21 V) | 4.56 V | trigger, temperature term +0.22 V, 1 kV on the live rail 5.06 V as mean plus 3 sigma |
| ff_hot_low | 4.55 V | 3.80 V | none beyond the listed rows |
| ss_cold | 4.71 V | 4.24 V | none beyond the listed rows |

Against the landed detector (3.72 V and 5.28 V) the trigger at the two resistor crossings moved inwards by about 0.1 V at each end. The two devices above ZTC lose about 0.8 V per e-fold of string current, so the rhigh term is still about 0.5 V and adds to the MOS term at both crossings. The temperature term is cancelled only where the string current is near its value at tt: at ff_wcs_hot the current is lower and the term is -0.16 V, and at ss_bcs_cold it is higher and the term is +0.22 V. At ff_wcs_hot the clamp still stays on at a live supply. Both crossings stand in signoff/pending.


The benches of `make crossings` were run again on the drawn leaves of the split cut (`signoff sim sims/crossings.toml BENCH --corner C`, in a clean clone of commit e7c0b39, 2026-12-25). The four corners ran side by side in one clone, so signoff refused 9 of the 52 bench runs, whose folder another run held. Those 9 were run again with their own folders at the nominal point alone (`--samples 0`). The trigger, hold and live-pulse rows at the crossings are nominal; the mismatch rows there carry no bound.

| crossing | trigger | hold | rows missed beyond those listed at the locked corners |
|---|---|---|---|
| ff_wcs_hot | 3.92 V | 3.57 V (3.57 V on 10 ohm) | trigger; hold and hold_supply; release 5.58 mA; dc_release 6.66 mA (2.28 mA through 50 ohm); the 10 ns and 1 ns edges to 3.9 V fire the clamp (24.1 mA) and it stays on (edge_flag 1.0); leakage 17.9 uA at 3.6 V; temperature term -0.156 V |
| ss_bcs_cold | 5.21 V | the pair does not fire at the bench's 5.2 V | trigger; temperature term +0.226 V; the hold rows cannot be measured; the live 1 kV pulse reads 3.81 V at 50 ns |
| ff_hot_low | 4.58 V | 4.03 V | none |
| ss_cold | 4.73 V | 4.32 V | none |

The function bench now passes at ff_wcs_hot (0 failed steps; it failed 2 steps on the schematic before the split cut). One of 30 trigger samples at ss_bcs_cold stopped the solver at 5.213 V. At ss_bcs_cold, 23 of the 30 hold samples did not fire at 5.2 V.

## Mismatch

`make mc` (30 fixed-seed samples at each corner, schematic) gives a trigger sigma of 9 to 12 mV. The mean less three sigma is lowest at ff_hot, 4.17 V. The overshoot at ff_hot over the same 30 samples peaks at 1.90 to 2.02 mA of clamp current, with GATE at most 0.49 V, so the lowest-trigger sample does not fire on the 3.9 V overshoot.

`make mc` runs 100 samples on the trigger and the hold at every corner, the edges at ff_hot and ff_cold, the live-rail pulses at ss_cold and the DC release at ff_hot. With the two-device detector it was run on the trigger at every corner and on the hold at tt and ss_cold, and then stopped for time, so the edges, the live-rail pulses and the DC release have no 100-sample figure. The trigger's lowest and highest samples are 4.594 to 4.643 V at tt (sigma 9.9 mV), 4.660 to 4.716 V at ss_hot (11 mV) and 4.517 to 4.585 V at ff_hot (13 mV). At ss_cold 1 of 100 and at ff_cold 2 of 100 trigger runs stopped the solver as the pair regenerated, and the hold stopped in 2 of 100 runs at tt and 3 of 100 at ss_cold, so make mc prints no range for those. The 30 samples of the sign-off run ran without a stop on the trigger at every corner.

The remaining parts of `make mc` were then run with the same `signoff sim` command lines on the circuit with MCUT in the detector. The 1 ns edge at ff_hot peaks at 0.865 to 0.963 mA over 100 samples, settles within 0.012 to 0.016 nA of the unfired leakage, and lifts EOS_FLAG to at most 1.5e-5 of VDDL. At ff_cold the peak is 0.019 to 0.024 mA. The hold stopped the solver in 1 of 100 samples at ss_hot, 6 at ff_cold and 7 at ff_hot. In the 93 samples that ran at ff_hot, the hold lies between 3.66 and 3.95 V, with a mean of 3.79 V and a sigma of 55 mV, so the mean less three sigma is 3.63 V, under the 3.75 V bound. The run folders of ss_hot and ff_cold were emptied by the next bench before their samples were read. The live-rail pulses at ss_cold ran in 99 of 100 samples. The worst of the 250 to 800 V pulses leaves the rail at 5.23 to 5.45 V at 50 ns (listed as live_pulse_clamp), the 1 kV pulse at 3.97 to 4.65 V (mean plus three sigma 4.65 V), and the unpowered 1 kV pulse peaks at 7.65 to 7.95 V. The DC-overvoltage release at ff_hot ran in 97 of 100 samples, all eight phases fired, and the clamp current after return is at most 0.28 uA (0.25 to 0.28 uA at 3.6 V and through 50 ohm). The remaining stops were 1 of 100 on the release bench (on the clamp's PSP gate node at the pulse edge) and 3 of 100 on the DC release (node vdd), so over all parts of `make mc` 26 of 1,400 runs stopped the solver. The sign-off run carries 30 samples: the trigger's mean less three sigma is lowest at ff_hot and its mean plus three sigma highest at ss_cold, and the 1 kV live-rail row read 3.43 V at ss_hot as mean plus three sigma in the run before MCUT went to eight times.

## EOS_FLAG at power-up

With both supplies rising in 10 ns, EOS_FLAG rose to 0.34 V at ff_hot (0.26 of VDDL) before SHIFT had charged through its weak load (exploration, schematic). The function bench then read only from 0.5 us, so it did not see it. A 13 fF MIM capacitor from VDDL to SHIFT lifts SHIFT with the supply, and the glitch fell to at most 0.08 V over the five corners. The function bench now checks EOS_FLAG from power-up.

## Supply edges fire the pair

A 1, 2 or 3 ns supply edge to 3.6 V at ff_hot fired the clamp (137, 124 and 92 mA of rail current) and left it half on at 13.5 mA with EOS_FLAG high. Two paths started the pair below the trigger. The 25 fF MIM capacitor from VDD to TAP opened MCUT on every fast edge, and the clamp's own gate-drain capacitance lifted GATE by about 0.6 V, enough for MFB to pull DET through the opened MCUT.

The TAP capacitor is removed, and a 1.5 pF MIM capacitor from GATE to VSS divides the coupled step to under 0.4 V. The new edges bench runs 1, 2, 3 and 5 ns edges to 3.6 V and a 1 ns edge to 3.9 V. Its worst peak is 0.73 mA at ff_hot, the clamp current 2 us later is within 0.3 nA of the unfired leakage, and EOS_FLAG stays under 1e-4 of VDDL (sign-off run, schematic). The cost is the unpowered HBM peak, a stretch row, which rose from 6.69 V to 8.25 V at ss_hot because the edge path had fired the clamp within about 2 ns. The rail at 50 ns stays at 3.39 V or less.

## Settle figure hid a stuck clamp

The quiet benches compared the clamp current 2 us after the edge with its own value 20 us after, so a clamp stuck on read zero. Each quiet deck now runs a reference ramp of 1 us to 3.6 V first and compares the edge run with that unfired leakage at the same time after the top. A known-answer case with a clamp stuck at 4.3 mA reads about 4.3e6 nA in the figure tests.

## A detector that MFB cannot load

The cut current of the first landed detector follows the string current, and MFB sets that current by pulling DET. At ff_hot a DC overvoltage of 4.4 to 5.0 V therefore leaves the pair half on at 13 mA once the supply returns to 3.6 V through 10 ohm (dc_release bench, 13.1 mA, and 4.8 mA through 50 ohm). The level path is slow for the same reason: the string current of about 0.25 uA charges DET's 60 fF and the string nodes, so a rail standing 0.3 V above the trigger reaches 10 mA only after 209 to 405 ns (step bench), and live-rail pulses under 1 kV leave the rail at up to 6.22 V at 50 ns (release bench, ss_cold). Three circuits were tried (exploration, schematic).

| attempt | change | result |
|---|---|---|
| 1 | string from VDD down, three 0.5 um / 5 um PMOS diodes, rhigh RSER (536 um) and RTAIL (670 um) at the foot, MSENSE and MCUT (4 um / 0.5 um) on TAP, RDET of 200 kohm, MP of 20 um, RG of 2.6 kohm, 1.5 pF on GATE | trigger 4.28 to 4.62 V over both temperature ends of tt, ss and ff, temperature term -0.075 to +0.066 V, edges under 0.2 mA, DC release at most 0.2 uA, 10 ohm hold equal to the trigger; but the step takes 152 to 289 ns, the unpowered 1 kV HBM leaves 6.10 V at 50 ns at ss_hot (a locked row), pulses of 230 to 300 V never fire, and a step overvoltage makes the rail oscillate at 5 to 8 MHz |
| 2 | attempt 1 with MIM capacitors from VDD to each string node, sized to the node's share of the rail at 3.6 V | step 202 to 218 ns at ss_cold |
| 3 | attempt 1 with 0.3 um wide string devices and a shorter RTAIL | step 101 ns at ss_cold, with 226 nA of leakage at tt against 200 nA |

The step time of attempt 1 is set by the string itself. TAP sits on about 0.8 Mohm of rhigh with the body capacitance of RSER and RTAIL, and each string node carries 20 to 25 fF of gate and well capacitance that 0.3 uA must move by up to 1 V. A string of ZTC-biased diodes loses about 1 V per e-fold of current, so its current at 3.3 V is 0.4 of that at the trigger, and the 200 nA leakage bound holds the trigger current near 0.45 uA. With that current the level path cannot reach 20 ns without a path that couples the rail into the detector, and such a path fired on power-up edges in the landed circuit.

A fourth circuit kept the landed detector and fed MCUT from a replica string that MFB cannot pull (RDET, three string devices and a tail diode of their own). With the mirror at 20 times the replica current, the cut never let go: 184 mA at 3.6 V and 39 mA at 3.0 V after the DC overvoltage at ff_hot. At 1.5 times it let go, but the replica charges as slowly as the level path, so the unpowered HBM left 6.39 V at 50 ns at ss_hot and the function bench failed two steps at ss_cold (exploration). It also nearly doubled the standby current (0.169 uA at tt).

A fifth circuit put a diode-connected NMOS under MFB and MFBB, so the pair needs about 1.2 V on GATE to hold. It let go after every overvoltage at ff_hot, but the pair then relaxed instead of regulating on the live rail, and the 1 kV live-rail pulse left 6.3 to 6.5 V at 50 ns at ss_cold and ss_hot (exploration).

Attempt 1 was not adopted, because it misses the locked HBM row where the landed circuit meets it. The level path and the live-rail pulses under 1 kV stay in signoff/pending with their best figures.

## Half on after a DC overvoltage

The landed pair held a regulated state at ff_hot after a 4.4 to 5.0 V overvoltage: with the supply back at 3.6 V through 10 ohm, the rail sat at 3.47 V with 13 mA in the clamp and GATE at 0.7 V. MCUT mirrored the string current 20 times, and at that state it still passed twice what MFB needed to hold DET. The same regulated state is what holds a live rail near the hold during an ESD pulse, so the pair must keep it above 3.75 V rather than lose it.

The mirror ratio sets how low that state reaches. Through 10 ohm at ff_hot after a 4.4 V overvoltage (exploration, schematic), a ratio of 12 stayed at 3.4 mA, 14 at 6.2 mA and 20 at 13 mA, while 10 and 8 let go, with the rail regulated at 3.89 and 3.95 V during the overvoltage. MCUT is now 16 um, eight times MTAIL, which leaves a margin of about a third in ratio to the first ratio that stays on. The live-rail 1 kV pulse stays at 3.14 V (ss_cold) and 3.48 V (ss_hot) at 50 ns. The dc_release bench now releases after every phase at every corner, and the hold on a 10 ohm supply equals the stiff-rail hold, 3.78 to 4.71 V (sign-off run, schematic). The margin against the MTAIL to MCUT offset is not yet checked by make mc.

## Trigger read after the snap

The trigger benches ramped the rail through 10 ohm into 100 pF and read the rail where the clamp current passed 10 mA. The pair regenerates before the clamp reaches 10 mA and discharges the rail capacitor, so the rail had already snapped down when it was read. At ss_cold the bench read 4.93 V where a stiff sweep gives 5.06 V, over the 5.0 V limit (exploration, the landed circuit). The trigger and trigger_temp benches now ramp the rail from a 0.1 ohm source, so the figure is the DC trigger within a few millivolts. With that reading, the landed detector missed the trigger row at ss_cold, and the detector of the next note replaced it.

## Trigger over temperature

The landed trigger fell 0.36 to 0.43 V from -40 to 125 C (0.1 ohm source, exploration). MP's gate voltage at the trigger and MTAIL's both fall with temperature, and three string devices sit under their ZTC current and add to the fall. Three string devices cannot sit above it, because each would then drop about 1.3 V and put the trigger above 5.5 V. With two devices, each drops about 1.5 V at twice its ZTC current and gains about +0.8 mV/K, which cancels MP and MTAIL.

Re-centering the landed detector was tried first. RDET of 1300 um with MCUT at five times MTAIL brought the trigger to 4.09 to 4.93 V and the hold to 3.80 to 4.70 V, but MP then leaked 11.4 uA at ff_hot against 10 uA, because DET sits closer to VDD at 3.6 V when the trigger is low, and the temperature term grew to -0.50 V (sign-off run --only spec on a copy, schematic).

These two-device detectors were run through the whole sign-off set on copies of the project (schematic, with the 1 mohm trigger source):

| attempt | change | result |
|---|---|---|
| 1 | string 0.5 um / 10 um, RDET 650 um | temperature term -0.006 to +0.080 V, trigger 4.50 to 4.72 V, every locked row met, but leak_typical 0.205 uA, the HBM rail at 50 ns 4.71 V at ff_hot and the hold 3.76 V |
| 2 | string 0.5 um / 20 um, RDET 1300 um | leakage 0.115 uA and temperature term -0.057 to +0.015 V, but the HBM rail at 50 ns 5.35 V (locked row), hold 3.73 V, 1 kV on the live rail 5.48 V, and the function bench failed |
| 3 | string 0.5 um / 12 um, RDET 800 um, RBOOST 600 um | HBM rail at 50 ns 4.24 V and leakage 0.175 uA, but after an HBM pulse or a DC overvoltage the pair stays on at ff_hot, 7.4 and 8.9 mA at 3.6 V |
| 4 | string 0.5 um / 11 um, RDET 720 um, RBOOST 400 um | every row met except the hold, 3.68 V at ff_hot |
| 5 | attempt 4 with MTAIL 4 um / 2 um and MCUT six of them | HBM rail at 50 ns 5.87 V at ss_hot, because TAP charges slowly |

The unpowered HBM figure decides between them. With three devices the string turns off once MFB pulls DET down, and TAP holds its charge for the length of the pulse, so the pair stays full on (GATE 2.8 V, rail 3.0 V at 50 ns at ff_hot). Two devices still conduct with DET near 3.4 V, so the pair sits on its regulated branch with GATE at 2.4 to 2.6 V and the rail at 4.7 to 5.2 V. A longer RBOOST lets the share of the cut current that MFBB carries pull BOOST down and turn MBOOST on, which lowered that figure from 4.69 V to 4.16 V at ff_hot, but at 600 um the boost held the pair on after the pulse.

The detector is attempt 4 with MCUT at six times MTAIL, which raises the hold at ff_hot to 3.80 V.

## Leaf layouts

Each leaf is drawn by a Magic Tcl script in layout/ from the kit's device generators, and `make layout` writes its GDS to build/gds and prints its size.

| cell | size | how it is drawn |
|---|---|---|
| detector | 46.8 um x 33.0 um | RDET as 24 straight 30 um rhigh segments strapped in Metal1 over an n-well tied to VDD; the two string devices stacked in one column with a VDD dummy at each end, each in its own n-well; MTAIL and MCUT as one row of 2 um / 1 um units, D C C C T C C C D, in one p+ ring; CDET on Metal5 and TopMetal1 |
| thyristor | 70.9 um x 33.2 um | RBOOST as 16 straight 25 um rhigh segments over a VDD n-well; MP and MBOOST in n-well rings; MFB and MFBB as one two-finger device sharing the CUT strip; RG and CG beside them |
| clamp | 39.4 um x 68.6 um | 4 x 4 devices of ten 10 um fingers in one p+ ring with a tie row under every device row (farthest N+ 7.3 um from a tie); Metal1 and Metal2 stacked on every strip, 6.9 um Metal3 straps, VDD on Metal4 and Metal5, VSS on Metal5 |
| flag | 12.8 um x 13.0 um | xmshift alone inside the thick-oxide marker, the sg13_lv devices 0.84 um outside it, the bootstrap MIM above them |

MCUT moved from the thyristor into the detector, so that MTAIL and MCUT form one common-centroid array, and CUT became a detector port. The kit's cap_cmim generator refuses a side over 30 um, so the thyristor script raises its limit to draw CG at 32 um; the kit's DRC deck allows a MIM of up to 5625 um2 and passes it. The generator's vias on the 0.15 um wide xmload break M1.b, so flag.tcl draws them itself.

Magic writes rhigh without nSD and EXTBlock and rppd without EXTBlock, and the two are on the same layers in its GDS. scripts/resistor_layers.py tells them apart by the generated cell's name and adds the layers, and each layout script runs it on its own GDS.

Each cell has a configuration of its own with DRC, LVS, its extracted netlist and one row from a short bench with its neighbours as loads. All four pass signoff: the string current at 3.3 V (detector, 173.5 nA extracted against 173.7 nA on the schematic at tt), the GATE level that the latched pair reaches (thyristor, 2.93 to 3.53 V), the on resistance (clamp, 1.68 to 1.96 ohm with the wiring's resistance) and the flag delay (0.34 to 0.48 ns, 0.17 to 0.31 ns since MSHIFT is 8 um). The thyristor bench models the detector with a 720 um rhigh and a 1 uA string sink, because DET held by an ideal source keeps MFB from pulling it down, and then GATE reaches only 0.53 V at ss_cold.

## Extracted netlists

The string wells' junctions to the substrate are not in the detector's schematic any more, because signoff's LVS refuses a cell whose schematic holds an ideal capacitor. They sit at the top level in spice/bilevel_clamp.sp, on DET and on MID, which is a detector port for that reason alone. Each drawn string well is 13.9 um x 3.2 um with its guard ring, and the kit's n-well junction gives 15 to 16 fF for it at 1.8 to 2.7 V, so the 15 fF estimate stays. Both the schematic and the extracted runs carry them.

Magic leaves each resistor body's capacitance on a floating node. scripts/pex_netlist.tcl moves every body capacitor to the two ends of its resistor, half to each, and `make lvs` writes the result to build/pex, which the detector, thyristor and whole-clamp configurations simulate. In the detector, 80.8 fF of the extracted 132 fF was on body nodes, and DET now carries 41 fF to VDD from them. In the thyristor it is 50.4 fF of 95.7 fF. The clamp extracts to 160 one-finger devices with 183 fF from GATE to VSS and 80 fF from GATE to VDD in its own wiring, against the 40 fF estimate for the wire from the thyristor.

The benches read the clamp current from the IP's supply current through a sense source, because extraction renumbers the devices. On the supply edges (edges, ramp_fast, ramp_slow, overshoot), an unfired copy of the clamp cell follows the rail and its current is taken off, so its junction charge does not read as firing. The other blocks' junction charge still adds, which raised the edge peak at ff_hot from 0.92 to 1.06 mA on the schematic (`tclsh scripts/sim.tcl --corner ff --temp 125 --samples 0`), and the DC-release figures now hold the whole IP's leakage (3.97 uA at 3.6 V at ff_hot, against 0.27 uA of clamp current before). The trigger bench no longer prints the string current, which the detector's own bench prints on the extracted cell.

## Rows on the drawn leaves

signoff/bilevel_clamp.toml now judges every row on the four drawn leaves: Magic's extraction with capacitance only, with the resistor bodies moved to their ends and parallel fingers merged (build/pex, written by `make lvs`). The first whole run took 146 s for one trigger ramp at tt where the schematic took 22 s, because Magic writes each of the clamp's 160 fingers as a device of its own. scripts/pex_netlist.tcl now merges fingers with the same nets and sizes into devices of at most ten, with each finger's area and perimeter kept as the mean of its group. The kit scales the mismatch of a device with the square root of m, so the merged clamp has the same spread as 160 separate fingers. The same ramp then took 20 s and read 4.6179 V against 4.6175 V unmerged (`signoff sim signoff/bilevel_clamp.toml trigger --corner tt --samples 0`, drawn leaves). The clamp's metal resistance is left out of this netlist and is signed on the clamp's own row ron in signoff/clamp.toml.

The whole sign-off run on the drawn leaves (`signoff run signoff/bilevel_clamp.toml`, 40 minutes on 8 cores) moved these rows from the last schematic run in the README:

| row | schematic | drawn leaves |
|---|---|---|
| trigger | 4.49 to 4.71 V | 4.48 to 4.70 V |
| hbm_clamp | 4.22 to 4.62 V | 4.30 to 4.61 V |
| hbm_peak (stretch) | 6.97 to 8.23 V | 7.33 to 8.31 V |
| hold | 3.80 to 4.24 V | 3.79 to 4.24 V |
| level_speed | 165 to 335 ns | 200 to 406 ns |
| live_hbm_clamp | 4.11 to 4.46 V | 4.28 to 4.59 V |
| live_hbm_clamp_mismatch, mean plus 3 sigma | 4.43 to 4.79 V | 4.53 to 4.86 V |
| live_pulse_clamp | 5.22 to 5.45 V | 5.23 to 5.74 V |
| edge_peak at ff_hot | 1.06 mA | 1.11 mA |
| flag_delay (stretch) | 2.82 to 4.83 ns | 2.19 to 2.72 ns, 2.41 to 3.03 ns with the larger bootstrap MIM below |

`make pex CORNER=ff TEMP=125` ran every bench at ff_hot on the schematic leaves and on the drawn ones, before the clamp was widened for the top and before the hold bench's iteration limit was raised, so the schematic hold run stopped the solver there:

| figure at ff_hot | schematic | drawn leaves |
|---|---|---|
| trigger.vtrig_v | 4.5555 V | 4.5482 V |
| trigger_temp.dvtrig_v | 0.0686 V | 0.0670 V |
| hbm.vrail_50ns_v | 4.4605 V | 4.4463 V |
| hbm.vrail_peak_v | 7.6355 V | 7.6466 V |
| hbm.fire_ns | 1.401 ns | 1.238 ns |
| edges.ipeak_ma | 1.060 mA | 1.111 mA |
| overshoot.ipeak_ma | 0.501 mA | 0.510 mA |
| release.iclamp_1us_ua | 3.63 uA | 3.74 uA |
| release.live_1kv_50ns_v | 4.317 V | 4.464 V |
| step.fire_ns | 207 ns | 255 ns |
| leak.irail_ua | 1.268 uA | 1.281 uA |
| function.flag_delay_ns | 3.44 ns | 2.88 ns |
| clamp_block.ron_ohm | 1.587 ohm | 1.964 ohm, with the metal resistance |

The drawn detector and thyristor add wiring and resistor-body capacitance to DET, TAP and GATE, so the pair fires later on a step and the live-rail pulses under 1 kV stand longer above 5.0 V. Both rows were already missed and stay in signoff/pending with the new figures. Every other locked row is met at the five corners except two, which were mended:

- EOS_FLAG rose to 0.118 V during the 10 ns power-up at ss_cold, above the 10% of VDDL that the function bench allows. The drawn buffer couples its inner nodes to VDDL by about 1 fF each, which the 13 fF bootstrap MIM no longer outweighs. A 4 um x 4 um MIM (about 24 fF) brought the glitch to 0.086 V at ss_cold, and a 5 um MIM only to 0.086 V as well, so the 4 um one was kept. The function bench then passed at all five corners with flag delays of 2.41 to 3.03 ns (`signoff sim signoff/bilevel_clamp.toml function --corner C --samples 0`, drawn leaves).
- One trigger sample in 150 (ss_hot, seed 2) stopped the solver at 4.68 V as the pair regenerated. reltol=1e-4 in the trigger and trigger_temp decks let it run to 4.682 V, for 10% more run time. Halving the step cap or raising itl4 also let it run. The hold bench stopped 5 of 150 samples on the drawn leaves (4 at ff_cold, 1 at ff_hot), and reltol=1e-4 still stopped one of them, so the hold mismatch rows stay pending.

The planted fault mfb_bypasses_cut patched MFB's source in spice/thyristor.sp. With the thyristor drawn, that patched schematic no longer matches the extraction, and signoff voided the release runs instead of failing the row. The fault now ties the thyristor's CUT pin to VSS in the top subcircuit, which bypasses the cut device in the same way, and the release row read 195 mA at tt under it (`signoff sim signoff/bilevel_clamp.toml release --corner tt --samples 0` on a patched copy).

signoff's table marks every row "on the schematic". Its runs name sg13g2_inv_1, the kit cell that loads EOS_FLAG in every bench, as the one cell simulated from its schematic, and the four leaves in those runs are the drawn ones.

## Real-number model

The model composes the blocks. The detector sweep (rail 0 to 5.5 V, its thyristor load held off) gives MP's source-gate voltage and the string current against the rail. The thyristor benches feed DET through a 720 um rhigh and ramp a string current into an MTAIL to MCUT mirror, with the clamp and the flag as loads. The fire bench ramps at 0.25 nA/us, which moves DET as a 1 V/ms rail ramp does. At 10 mA of clamp current the pair has already run away, and at tt its source-gate voltage there (1.366 V) would put the trigger at 5.18 V. The fit therefore takes the source-gate voltage where DET's impedance has risen fourfold (1.056 V at tt). The string current at firing would give 4.595 V, because the drawn sense resistor differs from the bench's. The hold is the detector's DET at the let-go current plus the source-gate voltage at let-go, both read at 10 mA as the hold bench reads it.

`signoff sim signoff/bilevel_clamp.toml model --corner C --samples 0` on the drawn leaves printed a model trigger less the transistors' of 1.18, -0.27, 13.82, -3.17 and 23.91 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot. The model's hold was 4.011, 4.233, 4.040, 3.904 and 3.766 V, against 4.022, 4.238, 4.051, 3.920 and 3.792 V from the hold bench on the same leaves, so the model reads the hold 6 to 25 mV low. At the cold corners the held pair drops from about 1 A within 0.4 us, so the on-branch slope there rests on 5 to 7 samples. With the thyristor's DET input wired to MID (tests/faults/thyristor_det_on_mid.patch), the whole circuit fired at 2.60 V at tt against the model's 4.62 V.

## Top layout

The top cell places the detector under the thyristor, so that DET and CUT rise straight on Metal4 from the detector's DET column and CUT strip to the thyristor's DET track and MFB's source. DET is about 21 um long, runs more than 10 um from GATE and crosses no other wire. GATE leaves the CG plate on TopMetal1 and drops onto the clamp's spine, which extracts 5 fF lighter than a Metal4 run under the plate. The flag sits below the CG plate and takes GATE from the foot of the spine on Metal3. The cell is 153.6 um x 82.2 um.

The clamp's VSS crossed Metal4 through three 1 um landing stripes, against the 27 um that 0.67 A needs at 25 mA/um. The column pitch went from 9 um to 16.5 um, so the VSS stripes total 27.6 um and the VDD stripes 27.3 um, and the clamp grew from 39.4 um to 61.9 um wide. The on resistance fell from 1.68 to 1.96 ohm to 1.52 to 1.76 ohm (`signoff run signoff/clamp.toml`, extracted with wire resistance). The top's VDD and VSS rails cover the clamp's 4 um bus bars for their whole length.

The top's netlist carries the string wells' junctions from the drawn wells. Each string well measures 44.9 um2 and 34.3 um around its edge, and the kit's n-well diode gives 16.1 fF at 1.8 V and 14.6 fF at 2.7 V, against the 15 fF in spice/bilevel_clamp.sp. scripts/well_junctions.tcl takes the junction at 1.8 V, the lowest reverse bias the string wells see in normal operation, because that gives the largest capacitance.

The top configuration's wires bench reads the capacitance on DET, CUT and GATE from the extracted top and holds each to what the leaves' own netlists carry plus the wire estimate of spice/bilevel_clamp.sp. DET carries 72.0 fF with its 16.1 fF junction, 2.1 fF less than the leaves hold, because RDET's body capacitance splits differently in the top (3.8 fF less to VDD), while the DET wire adds 0.8 fF to VSS, 0.4 fF to GATE and 0.45 fF to CUT. GATE carries 350.9 fF, of which the wires add 10.6 fF against the 40 fF estimate. CUT carried 12.2 fF, of which its 51 um Metal4 run added 3.4 fF against a 1 fF estimate, so the CUT estimate was raised to 3.5 fF and the CUT row bounds it at 12.3 fF (wires bench of `signoff run signoff/bilevel_clamp_top.toml`, extracted top). 20 fF more on DET reads 86 fF in the known-answer test of scripts/wire_loads.tcl, over the 76 fF bound, and a GATE drop left out of the top (the fault top_gate_open) fails the top's LVS.

On the extracted top, with the larger bootstrap MIM of the flag, the first whole run met every binding row at the five corners but stopped the solver in the hold bench at ff_hot (`signoff run signoff/bilevel_clamp_top.toml`, 7 minutes). The same run with itl4=200 went through to 3.79 V, as did reltol=1e-4, gmin=1e-11 or a 0.1 us step cap. On the 5 hold samples that had stopped in the whole-clamp run, itl4=200 let every one run and gmin=1e-11 stopped one, so the hold bench was given 200 iterations a time point. The next clean-clone CI run then stopped the hold at ff_cold on the top and in 6 of 150 samples of the whole clamp (tt, ss_hot, two at ff_cold, two at ff_hot), other samples than before, so the stops follow the netlist's order and the solver's path rather than one setting. Four decks were then run on the 5 nominal corners of both configurations and the 6 stopped samples, 16 runs each, from that run's own decks:

| change to the hold deck | runs stopped of 16 |
|---|---|
| reltol=1e-4, itl4 back to 100 | 1 (a mismatch sample) |
| trtol=1 | 3 (three nominal corners of the whole clamp) |
| 0.1 us step cap | 0 |

The hold bench now caps the step at 0.1 us, which makes it about 1.6 times slower. The hold read the same to 0.1 mV in every run that went through. In the next clean-clone run the nominal hold ran at every corner of both configurations, and 7 of the 150 mismatch samples stopped, again other ones (4 at ff_cold, 2 at ff_hot, 1 at tt), so the hold mismatch rows stay pending.

## Datasheet

`make datasheet` writes doc/datasheet.md from build/signoff/bilevel_clamp/spec/values.csv with scripts/datasheet.tcl, and scripts/plots.tcl plots four benches on the drawn leaves with gnuplot, each from `signoff sim signoff/bilevel_clamp.toml BENCH --corner C --samples 0`. The runs mark their values as schematic only because of the kit's sg13g2_inv_1 that loads EOS_FLAG, and the run folders' cells.spice hold the detector, thyristor and clamp from build/pex and the flag as Magic extracts it. gnuplot (Debian package gnuplot-nox) is needed for the plots alone, and CI does not plot.


## Reverse diode

A zap of VSS against VDD had no modelled path. The kit's PSP model makes the clamp's drain junctions linear above 2 mA, so only the clamp channel, driven in reverse, carried the current. On the schematic leaves the negative HBM bench (1 kV through 1.5 kohm, the rail unpowered) left the rail at -6.72 V at 50 ns at tt, with DET 5.96 V above VDD and GATE at -5.70 V. On the drawn leaves it read -2.57 V at tt and -2.60 V at ss_cold, with DET 1.85 V above VDD and GATE at -1.70 V at tt. Both runs were `signoff sim` of hbm_negative at the corner, on a copy of signoff/bilevel_clamp.toml and spice/bilevel_clamp_wiring.sp without the diode, the first with `--schematic`.

The reverse_diode leaf is one diodevss_4kv of the kit's ESD diodes, with its anode on VSS and its cathode and n-well guard ring on VDD. The kit's subcircuit takes VDD PAD VSS and sets its size by parameters local to it, so the instance carries no size. ngspice ignores a DEV_A given on the instance without a warning, while m= does act. Single-device DC sweeps of the kit's model give 0.75, 0.86 and 0.93 V at 0.67 A at 125, 27 and -40 C, and 7 pA at 27 C and 5.9 nA at 125 C at 3.6 V.

The leaf's own row (`signoff run signoff/reverse_diode.toml`, extracted) holds the drop at 0.67 A with the clamp beside it, its gate held at VSS through 5.2 kohm. It reads 0.743 to 0.929 V against 1.5 V, worst at ss_cold. The diode carries 0.57 to 0.65 A of the 0.67 A and the clamp channel the rest.

The negative HBM bench on the drawn leaves (`signoff sim signoff/bilevel_clamp.toml hbm_negative --corner C`) gives these figures, in V. The lowest DET less VDD is 0 V within 2e-15 V at every corner.

| corner | rail at 50 ns | lowest rail | DET less VDD, highest | GATE less VSS, highest | GATE less VSS, lowest |
|---|---|---|---|---|---|
| tt | -0.858 | -0.858 | 0.327 | 0.006 | -0.224 |
| ss_cold | -0.931 | -0.931 | 0.316 | 0.007 | -0.217 |
| ss_hot | -0.744 | -0.744 | 0.314 | 0.004 | -0.192 |
| ff_cold | -0.930 | -0.930 | 0.344 | 0.017 | -0.261 |
| ff_hot | -0.743 | -0.744 | 0.335 | 0.005 | -0.227 |

The row hbm_negative_clamp holds the rail at 50 ns at -2.0 V or above. Without the diode it fails at tt and ss_cold on the drawn leaves.

### Layout

layout/reverse_diode.tcl places the kit's diodevss_4kv turned clockwise, so the cathode comb leaves on top and the anode comb below, and stacks a 37 um bar from Metal2 to Metal5 over each. The cell is 37.05 um x 17.77 um. In batch mode gencell_makecell leaves a fixed cell's wrapper empty, so the script calls the kit's own generator and places the cell with getcell. Magic's copy of the cell lacks Recog.esd (99/30), without which the kit's LVS deck finds no ESD device, so the script sets a mask hint over the guard ring. The top places the diode right of the clamp with its VSS bar inside the VSS rail, and the top is now 193.65 um x 82.20 um. A single 37 um Metal5 strap to the VDD rail failed Slt.c.M5 (Metal5 over 30 um wide needs slits), so two 18 um straps with a 1.05 um gap carry the current.

Magic finds no device in the kit's ESD diodes, and signoff matches a cell that holds one with the kit's KLayout deck and needs the project's own netlist. `make lvs` therefore writes copies of spice/ without the ESD instances to build/wires with scripts/esd_devices.tcl, extracts the reverse diode and the top against them for their wiring (Magic finds 42.5 fF in the leaf), puts the diode back into both netlists, and runs `signoff run --only lvs,pex` on each, which matches the whole cell in the kit's deck and checks the netlist against the schematic. With the top's VDD straps left out, the deck's LVS failed as it should, and the planted fault reverse_diode_ring_open (the via between the guard ring and the VDD bar left out) fails the leaf's LVS in `signoff run signoff/reverse_diode.toml`.

### Operating point at ss_cold

The first run of the top's configuration stopped the trigger and hold benches at ss_cold at the operating point, with every node at nan, and the whole clamp's trigger bench did the same. ngspice starts every junction diode at its critical voltage, and at ss_cold that first guess sent Newton's iteration to nan, though only with the flag in the circuit and VDDL up. A plain diode (is = 1e-14 A) on the rail did the same, and one marked off did not, but the kit's subcircuit cannot be marked off. Starting the transient from rest (uic) failed at the first time point at tt, ss_hot and ff_cold. ngspice's transient operating point (optran) converged, but signoff then notes that a node may be unsettled.

The trigger and hold benches now bring the core supply up in the first microsecond, while the rail is still below 1 mV, so the operating point has every node at 0 V and converges at the first iteration. The nominal trigger and hold did not move (`signoff sim signoff/bilevel_clamp.toml trigger` and `hold`, `--samples 0`, drawn leaves):

| corner | trigger | hold | hold on 10 ohm |
|---|---|---|---|
| tt | 4.6179 V | 4.0216 V | 4.0217 V |
| ss_cold | 4.7037 V | 4.2384 V | 4.2385 V |
| ss_hot | 4.6872 V | 4.0507 V | 4.0508 V |
| ff_cold | 4.4821 V | 3.9202 V | 3.9204 V |
| ff_hot | 4.5482 V | 3.7917 V | 3.7917 V |

The 30 trigger mismatch samples at ss_cold ran through (mean less and plus 3 sigma 4.678 and 4.719 V), and the model bench at ss_cold read a model trigger 0.23 mV below the transistors'. The hold mismatch samples were not run again.

### Supply edges

The diode's 0.1 pF charges on a fast edge, and the quiet benches read it as clamp current. At ss_cold the edge peak rose from 0.071 to 0.328 mA, the 10 ns ramp's peak from 0.022 to 0.056 mA and the overshoot's from 0.028 to 0.064 mA. The quiet benches now take an unfired copy of the reverse diode off with the clamp cell's, which brings them back to 0.071, 0.022 and 0.028 mA. The leakage and edge rows that the diode can move, before it and with it (`signoff sim signoff/bilevel_clamp.toml BENCH --corner C`, drawn leaves):

| figure | before | with the diode |
|---|---|---|
| leak.irail_ua at tt | 0.188267 | 0.188273 |
| leak.irail_ua at ff_hot | 4.01122 | 4.01708 |
| edges.ipeak_ma at ff_hot | 1.16087 | 1.16052 |
| edges.settle_na at ff_hot | 3.56888 | 3.56876 |
| edges.flag_ratio at ff_hot | 1.15413e-05 | 1.15413e-05 |

On the extracted top the edge peak at ff_hot stays 2.1926 mA and its settle 2.866 nA with and without the diode, and `signoff run signoff/bilevel_clamp_top.toml` with the diode meets every row at the five corners (SIGNOFF PASS, 4.4 minutes). The whole signoff/bilevel_clamp.toml, make test, make mc and make crossings were not run with the diode.

## Release over the rhigh spread

The locked corners pair fast MOS with bcs passives and slow MOS with wcs passives, where the rhigh term of the trigger and of the hold cancels the MOS term. With fast MOS at 125 C and typical passives the landed pair held at 3.55 V, so after a 1 kV pulse on a live 3.6 V rail it stayed on at 5.9 mA, and after 10 us at 4.5 V at 7.1 mA (`signoff sim signoff/bilevel_clamp_resistors.toml release --corner ff_typ_hot` and `dc_release`, drawn leaves). The pair holds while the cut can sink V_sg(MP)/RDET, and the string loses about 0.8 V per e-fold of current near its ZTC point, so the 1.67 spread of the rhigh sheet resistance moves the hold by about 0.45 V.

A weaker mirror raises the hold, but it raised the unpowered HBM rail at 50 ns as well, because the same cut held the pair on its regulated branch under the pulse. These runs were made on copies of the project with `signoff sim ... --schematic --samples 0` (schematic, fast MOS at 125 C with typical passives unless named):

| attempt | hold | HBM rail at 50 ns, ss_hot | other |
|---|---|---|---|
| landed, MCUT six times MTAIL, shared by MFB and MFBB | 3.55 V | 4.57 V | release 5.8 mA |
| MCUT five times | 3.65 V | 4.79 V | release 10.8 uA, dc_release 24 uA |
| MCUT four times | 3.76 V | 5.05 V | misses the locked hbm_clamp row |
| RBOOST 300 um | 3.59 V | 4.79 V | release 4.1 mA |
| MCUT four times, 0.6 pF from CUT to VSS | not read, the solver stopped | 3.36 V | on 4.7 V through 10 ohm the rail relaxed between 1.86 and 4.61 V at about 60 kHz |
| the same behind 270 kohm of rhigh | 4.17 V stiff, 3.47 V through 10 ohm | 3.44 V | steady through 10 ohm, but the stiff-rail hold bench relaxed 32 to 350 times |
| split cut: MCUT twice for MFB, MCUTB twice for MFBB, 0.6 pF behind 270 kohm on CUTB | 3.76 V | 3.40 V | steady on both supplies, adopted |

The charge that CKICK takes lets MFBB pull BOOST down for a few hundred ns after the pair fires, so MBOOST drives GATE to the rail through an HBM pulse. On the shared CUT node that charge also held MFB's path on, so the pair overshot its hold and relaxed whenever the supply stood above the trigger. On MFBB's own cut the kick only strengthens the boost, and the DC hold is set by MFB and MCUT, which a ratio of two puts at 3.76 V. RKICK damps the kick: with 30 um of rhigh and 0.9 pF the clamp was still at 150 mA 1 us after a live-rail pulse at ss_cold. MCUTB at twice the string current lets MTAIL, MCUT and MCUTB form one common-centroid row (D C B T B C D); at once the string current the hold was 17 mV higher. RBOOST went from 400 to 350 um, which adds 10 mV to the hold; 300 and 250 um added 4 and 6 mV more. bench/overvoltage.sp (5.0 V through 10 ohm for 30 us, row overvoltage_ripple) keeps the relaxation as a case: the shared-node attempt reads 2.7 V of ripple there.

The first sign-off run of the resistor configuration then fired the clamp to 208 mA on the 1 ns edge to 3.9 V at ff_typ_hot, with EOS_FLAG high, where the landed circuit peaked at 1.08 mA (`signoff run signoff/bilevel_clamp_resistors.toml`, drawn leaves). The edge leaves DET 0.9 V under the rail for about 200 ns, because DET's capacitance to VSS outweighs CDET, so MP holds GATE near 0.45 V. At that GATE MFBB conducts under its threshold, and the empty CKICK took its current without resistance, so BOOST fell, MBOOST turned on and the pair ran away after 250 ns. MKD, a diode-connected sg13_hv NMOS between CUTB and RKICK, now arms the kick only once CUTB passes its threshold. MCUTB alone sinks the slow current, CUTB stays under 0.3 V, and the peak is 1.32 mA at ff_typ_hot, while an HBM pulse drives CUTB past the threshold within a nanosecond and the HBM rail at 50 ns stays at 3.47 V at ss_hot (schematic). The DC hold does not move, because MKD carries no current at the hold.

The rhigh term itself is not cut. These attempts on the split cut read the hold at fast MOS and 125 C with bcs, typical and wcs passives (schematic, as above):

| attempt | bcs | typical | wcs | cost |
|---|---|---|---|---|
| split cut, adopted | 4.04 V | 3.76 V | 3.56 V | none |
| half of RDET as rppd (1880 um) | 3.94 V | 3.75 V | 3.59 V | the trigger's temperature term goes to -0.13 V at tt, because rppd lacks rhigh's -2300 ppm/K, and the ss_cold trigger to 4.86 V |
| RBOOST as rppd (2090 um) | 3.98 V | 3.77 V | 3.57 V | none, RDET sets the term |
| RBOOST 250 um | | 3.77 V | | none |

The term follows the string's slope at the hold current. A string steep enough to halve it runs in weak inversion, where it drifts about -1.5 mV/K a device (Trigger over temperature), and a resistor with a tighter spread than rhigh gives up the temperature compensation of the trigger. At fast MOS with wcs passives the hold is therefore 3.56 V, under 3.6 V, and the pair stays on after a DC overvoltage there. The crossing rows of signoff/bilevel_clamp_resistors.toml stay listed with their figures.
