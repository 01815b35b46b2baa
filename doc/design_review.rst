Design review
=============

The plan of bilevel-clamp was read before design work by reviewers who had no part in it and saw only the requirements and the plan. They worked concrete cases by hand and reported the faults below, each with its failing case. A second reading of the plan added S1 to S3. The table gives the fix and the bench, row or run that covers each case. The figures in each section belong to the circuit that the section names, on the schematic at the locked corners unless a run is named, and not to the present circuit, whose figures are in the README's results table.

First review
------------

The figures in this section are those of the first cut (three string devices on MTAIL, MCUT at twenty times MTAIL, 25 fF from VDD to TAP).

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A ZTC-biased string loses only about 0.45 V between 3.3 V and the trigger, so with 15 uA at the trigger it leaks 3 to 9 uA at 3.3 V, 27 C.
     - breaks leak_typical
     - String current at the trigger near 0.4 uA, set by a 2.7 Mohm RDET. The foot of the string is a diode-connected NMOS, which keeps the detector steep.
     - leak bench, rows leak_typical (0.085 uA) and leak_fast_hot (5.45 uA). The trigger bench prints istring_33_na and istring_trig_na (84 nA and 283 nA at tt).
   * - R2
     - A hold set by MFB's square law and RDET's temperature coefficient spreads by more than 1 V. The 10 ohm release bench cannot see a low hold.
     - risk, breaks the hold budget
     - The hysteresis is referred to the detector. MFB pulls DET down through MCUT, which mirrors the string current 20 times, so the pair lets go when the string current falls. The plan's switched rhigh segment was not used (see S1).
     - hold bench with a stiff rail, the project's row hold (3.77 to 4.81 V, 0.13 to 0.45 V under the trigger), the dc_release bench (see V2) and make crossings. Open at ff_wcs_hot (3.37 V, listed in signoff/pending).
   * - R3
     - DET's capacitance to VSS makes it lag VDD by about 1 V on a 10 ns edge, while a large capacitance to VDD slows its recovery after a pulse.
     - breaks quiet rows or release
     - RDET is drawn over an n-well tied to VDD, MP's gate bootstraps to VDD, and a 60 fF MIM capacitor from VDD to DET swamps the string well junctions (see V3).
     - ramp_fast and overshoot at ff_hot (1.10 mA and 1.94 mA peak), release at ss_cold (3.4e-8 uA). The extracted top's DET capacitance is held by the row det_load of signoff/bilevel_clamp_top.toml (72.0 fF against at most 76 fF).
   * - R4
     - At 3.9 V with the trigger at its low edge, the edge lag and coupled GATE start MFB, and the pair latches if the hold is under 3.9 V.
     - breaks quiet_overshoot rows
     - MFB has a 1 um channel and a threshold above the 0.5 V that the 3.9 V edge couples onto GATE, so the pair does not start.
     - make mc: overshoot at ff_hot over 30 fixed-seed samples peaks at 1.90 to 2.02 mA with GATE at most 0.49 V.
   * - R5
     - A detector sized for leakage needs 15 to 50 ns to pull DET down, while an unpowered HBM rail passes 6.5 V 0.6 ns after the trigger crossing.
     - breaks hbm_peak, risk to hbm_clamp
     - A 25 fF MIM capacitor on TAP opens MCUT within nanoseconds of an edge, and a boost pull-up charges GATE. RG times Cgd is about 2.5 ns, above the plan's 0.5 to 0.75 ns, because a smaller RG let MP leak at ff_hot.
     - hbm bench prints fire_ns (1.9 to 2.2 ns) and vdg_peak_v (at most 5.4 V), rows hbm_clamp (at most 3.37 V) and hbm_peak (stretch, 6.69 V at ss_hot, listed).
   * - R6
     - After the first crossing the trigger ramp keeps going, and the latched clamp cycles for about 1 ms on each run.
     - risk to CI time and the solver
     - The trigger bench stops just past 10 mA, with a 0.5 us maximum step and a tighter solver tolerance. With no crossing the figure is the highest rail voltage reached, which fails the row.
     - trigger bench. The whole sign-off run takes about four minutes on 8 cores.
   * - R7
     - rhigh moves the trigger current by 25% either way, so fast MOS with wcs rhigh hot gives about 3.9 V and slow MOS with bcs rhigh cold about 5.0 V.
     - breaks trigger at the crossings
     - None found yet. Four detector variants were tried (doc/design_notes.md, Resistor crossings).
     - make crossings: 3.72 V at ff_wcs_hot and 5.29 V at ss_bcs_cold, both listed in signoff/pending.

Second reading
--------------

The figures in this section are those of the first cut as well.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - MFB switching a rhigh segment at the foot of the string moves DET at about 4 mV/ns, so the pair takes about 80 ns to fire, and the segment adds at most 0.35 V of MP overdrive.
     - breaks hbm_clamp
     - MFB pulls DET directly, cut by MCUT, and a boost pull-up whose gate rests at VDD drives GATE. The segment was not built.
     - hbm bench: the rail is 2.6 to 3.4 V at 50 ns, and fire_ns is 1.9 to 2.2 ns.
   * - S2
     - On a live 3.6 V rail the supply resistor takes the HBM current, so the rail rises at about 0.67 V/ns, too slowly for coupled firing, and no row checks the rail.
     - risk, no row
     - The release bench prints the live rail at 50 ns and its peak, with the project's rows live_hbm_clamp and live_hbm_peak (stretch).
     - live_hbm_clamp met (at most 4.80 V, at ss_cold), live_hbm_peak missed (7.05 to 7.83 V), listed in signoff/pending.
   * - S3
     - Sign-off lists only the leaves, so a top layout that swaps DET and GATE, or adds 20 fF to DET, passes every check.
     - breaks the extracted rows once drawn
     - A configuration of kind analog for the top cell, with DRC, LVS and the binding benches on its extracted netlist.
     - signoff/bilevel_clamp_top.toml: the top's LVS (the fault top_gate_open leaves a GATE drop out and fails it), and the rows det_load, cut_load and gate_load on the extracted top (20 fF more on DET reads 86 fF against at most 76 fF in the known-answer test of scripts/wire_loads.tcl).

Review of the changed plan
--------------------------

The detector, thyristor and clamp changed after the first cut (a mirrored tail, edge coupling, a boost pull-up, a split clamp). A reviewer with no part in the changes read the requirements, the first plan and a list of the changes, rebuilt the circuit in a deck of its own, and reported the faults below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - The trigger budget does not close at the resistor crossings: 3.71 V at fast MOS with wcs rhigh at 125 C, 5.31 V at slow MOS with bcs rhigh at -40 C. At the low crossing the 3.9 V overshoot fires the clamp and it stays on at 3.6 V.
     - breaks trigger, quiet, release and hold at a crossing
     - None found yet. A longer string and tail move the devices toward ZTC but widen the rhigh term.
     - make crossings, with crossing_ff_wcs_hot and crossing_ss_bcs_cold in signoff/pending.
   * - V2
     - At ff_hot, after 10 us at 4.6 V the supply returns to 3.6 V through 10 ohm and the clamp settles half on at 29 mA with the rail at 3.31 V. The stiff hold bench releases at 3.85 V and cannot see this state.
     - breaks release on a live supply at a locked corner
     - MCUT mirrors the string current 20 times instead of 40, which lets the pair go at every locked corner.
     - dc_release bench: rows dc_release_fired, dc_release_36, dc_release_33 and dc_release_30 (at most 0.30 uA at ff_hot). Open at ff_wcs_hot (crossing_ff_wcs_hot).
   * - V3
     - Each string device's n-well junction (a few fF) sits on DET, n1 or n2, and neither the MOS model nor the extraction carries it. With 6 to 8 fF per node the ff_hot overshoot and the 10 ns ramp fire the clamp.
     - breaks the quiet rows
     - 10 fF well junctions are in the detector schematic, and a 60 fF MIM capacitor from VDD to DET keeps DET on VDD through the edges.
     - ramp_fast and overshoot at every corner with the junctions in (at most 1.94 mA at ff_hot). The extracted netlist still leaves the wells out (layout_detector).
   * - V4
     - Leakage at 3.6 V, 125 C, fast MOS is 5.45 uA with bcs rhigh but 21.7 uA with wcs rhigh, because MP conducts in standby.
     - breaks leak_fast_hot at a crossing
     - Follows from V1.
     - make crossings, with crossing_ff_wcs_hot in signoff/pending.
   * - V5
     - The unpowered HBM peak is 6.86 V at ss_hot against the 6.5 V stretch row.
     - minor (stretch)
     - None. A stronger turn-on would have to be checked against V3.
     - hbm_peak (6.69 V at ss_hot after V3's fix), stretch_hbm_peak in signoff/pending.

Review of the first landed circuit
----------------------------------

The landed circuit was read as a netlist and run on decks of the review's own at the locked corners and the crossings. Every locked row was met there, and these cases failed or sat near a bound. Figures after the fix are from the sign-off run on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - A 1 to 3 ns supply edge to 3.6 V at ff_hot fires the clamp (92 to 137 mA) and leaves it half on at 13.5 mA with EOS_FLAG high.
     - breaks edge immunity at a locked corner
     - The edge capacitor on TAP is removed and a 1.5 pF MIM capacitor on GATE divides the clamp's own coupling.
     - edges bench, rows edge_peak (0.92 mA at ff_hot), edge_settle (0.013 nA) and edge_flag (1.2e-5 of VDDL).
   * - T2
     - At fast MOS with wcs rhigh at 125 C the trigger is 3.72 V and the hold 3.37 V, so edges fire the clamp and it stays on at 3.6 V.
     - latches at a crossing
     - None yet. The resistor term is unchanged.
     - make crossings; crossing_ff_wcs_hot in signoff/pending.
   * - T3
     - On a live rail the pair lets go at the hold, so the rail sits near the hold; 4.80 V at ss_cold, 5.16 V at a crossing.
     - near the 5.0 V bound
     - MCUT mirrors the string six times instead of twenty, and the two-device detector narrows the trigger, so the hold spans 3.80 to 4.24 V. The hold window is a row at both ends, on a stiff rail and on a 10 ohm supply.
     - rows hold, hold_max, hold_supply and hold_supply_max (3.80 to 4.24 V), live_hbm_clamp (at most 4.46 V for 1 kV).
   * - T4
     - The trigger falls 0.35 to 0.42 V from -40 to 125 C.
     - takes 40% of the window
     - Two string devices at about twice their ZTC current, with RDET of 720 um and RBOOST of 400 um (doc/design_notes.md, Trigger over temperature).
     - trigger_temp bench, row trigger_temperature (-0.015 to +0.069 V).
   * - T5
     - The ss_cold trigger's mean plus three sigma is 40 mV under 5.0 V, and only the low edge was checked.
     - thin margin
     - Both ends are now rows, and the trigger spans 4.49 to 4.71 V.
     - rows trigger_mismatch and trigger_mismatch_high (30 samples at every corner).
   * - T6
     - The unpowered HBM peak is 6.69 V at ss_hot against the 6.5 V stretch bound.
     - stretch row
     - None. The T1 fix raised it to 8.25 V, because the binding edge rows win over the stretch row.
     - hbm bench, row hbm_peak (stretch), stretch_hbm_peak in signoff/pending.
   * - T7
     - At ff_hot a 4.4 to 5.0 V overvoltage through 10 ohm leaves the pair half on at 13.5 mA once the supply returns to 3.6 V.
     - breaks release on a live supply at a locked corner
     - MCUT mirrors the string six times instead of twenty; from about twelve times up the state stays. Three cuts that follow the rail alone were tried first and are recorded in doc/design_notes.md.
     - dc_release bench, rows dc_release_36, dc_release_overvoltage, dc_release_50ohm (at most 0.27 uA at ff_hot) and hold_supply.
   * - T8
     - Pulses of 250 to 800 V on a live rail leave it at 5.10 to 6.22 V at 50 ns, because the level path takes 100 to 200 ns.
     - breaks the live-rail bound below 1 kV
     - None yet. Three attempts are recorded; the best reached 101 ns.
     - step bench, row level_speed (165 to 335 ns, listed); release bench over five pulse levels, row live_pulse_clamp (5.45 V at ss_hot, listed).
   * - T9
     - The MTAIL to MCUT mirror offset moves the live clamp voltage by about 17 mV per mV at ss_cold.
     - breaks the live-rail bound for a 1.5 to 3 sigma part
     - None in the circuit. The live-rail row and the hold carry mismatch samples.
     - rows live_hbm_clamp_mismatch (30 samples, mean plus 3 sigma 4.79 V at ss_hot) and hold_mismatch (see V4).
   * - T10
     - The settle figure compared the clamp with itself 18 us later, so a stuck clamp read zero.
     - a locked row that could not fail on its own failure
     - Each quiet deck runs an unfired reference ramp and the figure is taken against it.
     - figure tests, case stuck_clamp (4.3 mA stuck, about 4.3e6 nA).

Review of the detector attempt
------------------------------

A detector that MFB cannot load (a string from VDD, a matched rhigh pair at its foot and a sense pair on TAP) was reviewed before adoption by a reviewer with no part in it, given the requirements, the plan and a description of the circuit. It was not adopted, mainly for U2. The cases are kept because any later detector must pass them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - U1
     - The trigger is 3.80 V with fast MOS and wcs rhigh at 125 C and 5.00 V with slow MOS and bcs rhigh at -40 C; at the first a 3.9 V edge fires the clamp to 64 mA. The string current is TAP over RTAIL, so it keeps the sheet corner.
     - breaks the trigger and edge rows at a crossing
     - Not adopted. The crossings stay listed.
     - make crossings.
   * - U2
     - A step to the trigger plus 0.3 V takes 152 to 283 ns, and the unpowered 1 kV HBM leaves 6.10 V at 50 ns at ss_hot.
     - breaks the locked HBM row
     - Not adopted.
     - step bench, row level_speed; hbm bench, row hbm_clamp.
   * - U3
     - Live-rail pulses of 230 to 300 V never fire it, and 350 to 500 V fire after 65 to 106 ns.
     - breaks the live-rail bound
     - Not adopted.
     - release bench over five levels, row live_pulse_clamp.
   * - U4
     - After a live-rail pulse the charge left on the string nodes holds TAP up and the clamp pulls the rail to 1.5 to 2.7 V for up to 270 ns.
     - risk
     - Not adopted.
     - release bench, row release (1 us after the pulse).
   * - U5
     - A step overvoltage through 10 or 50 ohm makes the rail oscillate at 5 to 8 MHz, down to 3.0 V, with EOS_FLAG toggling.
     - no loop stability shown
     - Not adopted.
     - dc_release bench (rows at 1 us after each return).

Review of the landed circuit
----------------------------

The landed circuit (eight-times mirror, no TAP capacitor, 1.5 pF on GATE) was reviewed by a reviewer with no part in it, given the requirements, the plan and a short description of the changes. It worked the cases by hand and ran them on decks of its own, mostly at the worst corner. V1 and V9 led to the detector of doc/design_notes.md, Trigger over temperature. Figures after the fix are from the sign-off run on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - The DC trigger at ss_cold is 5.05 V on a stiff sweep.
     - breaks the trigger row
     - The two-device detector brings the trigger to 4.49 to 4.71 V.
     - trigger bench from a 0.1 ohm source, rows trigger, trigger_mismatch and trigger_mismatch_high.
   * - V2
     - Live-rail pulses of 300 to 650 V leave the rail at 4.9 to 6.6 V at 50 ns, and a step 0.3 V above the trigger takes 206 to 414 ns to reach 10 mA.
     - breaks the level-path rows
     - None. The level path is still set by RDET charging DET.
     - rows level_speed (165 to 335 ns) and live_pulse_clamp (5.45 V at ss_hot), both listed.
   * - V3
     - The 1.5 pF on GATE adds 0.5 to 0.8 V to the HBM peak.
     - stretch row, risk to the clamp's gate oxide
     - None. The capacitor keeps the 1 ns supply edges quiet (T1), which binds.
     - row hbm_peak (stretch, 8.23 V at ss_hot, listed).
   * - V4
     - At ff_hot the hold is 3.71 V, and a mirror offset of 15 mV (3 sigma) leaves the clamp on at 3.6 V.
     - breaks the hold window
     - MCUT at six times MTAIL and the narrower trigger give 3.80 V at ff_hot. The offset term is not reduced: larger MTAIL and MCUT devices charged TAP too slowly under HBM.
     - rows hold and hold_mismatch (mean less 3 sigma, listed with its figure).
   * - V5
     - At ss_cold the hold is 4.70 V, and the regulated on-branch is at 5.07 V for 0.5 A.
     - near the bound, risk for a sustained live-rail current
     - The hold at ss_cold is now 4.24 V. The on-branch is not a row.
     - rows hold_max and hold_mismatch_high.
   * - V6
     - At fast MOS with wcs rhigh at 125 C the clamp stays on at a live supply.
     - latches at a crossing
     - See make crossings in doc/design_notes.md.
     - make crossings, crossing rows in signoff/pending.
   * - V7
     - At slow MOS with bcs rhigh at -40 C the trigger is 5.40 V and the hold 4.95 V.
     - outside both windows at a crossing
     - See make crossings in doc/design_notes.md.
     - make crossings.
   * - V8
     - At ff_cold EOS_FLAG passes half of VDDL only at 13 mA of clamp current.
     - risk
     - None. The flag follows GATE, which sits near MSHIFT's threshold on the regulated branch.
     - row flag_delay (stretch) measures the flag under HBM only.
   * - V9
     - Behind 10 ohm the trigger bench read the rail after the snap, 0.1 V under the DC trigger.
     - a row that could pass a failing part
     - The trigger benches ramp from a 0.1 ohm source.
     - trigger and trigger_temp benches.

Cases that the reviewer ran on the landed circuit and found met: leakage (85.5 nA at tt, 5.47 uA at ff_hot), supply edges of 1 ns to 100 us to 3.6 and 3.9 V, dips and ringing on a live rail at ff_hot, the unpowered and live 1 kV pulses at every corner, release after a DC overvoltage at ff_hot, and a VDDL edge with VDD off.

Review of the drawn circuit
---------------------------

The drawn circuit (two string devices above ZTC, MCUT at six times MTAIL shared by MFB and MFBB, 1.5 pF on GATE, four drawn leaves and a drawn top) was run on a clean clone and on decks of the review's own, and read by one reviewer with no part in it. Every locked row was met at the five locked corners on the extracted leaves. The fixes below changed the circuit, and the figures after each fix are from the sign-off runs named in the last column, on the drawn leaves.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - Fast MOS at 125 C with typical passives: the hold is about 3.52 V on a 10 ohm supply, so after a 1 kV pulse on a live 3.6 V rail the clamp stays at 5.8 mA, and after 10 us at 4.5 V at 7.1 mA. The locked corners pair fast MOS with bcs passives, where the rhigh and MOS terms cancel.
     - a clamp that stays on at a live supply at the typical resistor corner
     - The cut is split: MCUT (twice the string current) serves MFB alone and sets the DC hold, and MCUTB serves MFBB through a diode-connected MKD into 0.6 pF behind 270 kohm (CKICK, RKICK), which holds MBOOST on through an HBM pulse and then ends. RBOOST is 350 um. The rhigh term of the hold is not cut (doc/design_notes.md, Release over the rhigh spread).
     - signoff/bilevel_clamp_resistors.toml at ff_typ_hot: release, dc_release, hold and quiet-edge rows met (hold 3.76 V). ff_wcs_hot (hold 3.57 V) and ss_bcs_cold (trigger 5.21 V) stay listed as crossing rows (clean-clone run of commit e7c0b39).
   * - W2
     - A zap of VSS against VDD leaves the unpowered rail at -6.72 V at 50 ns at tt, because the PSP model makes the clamp's drain junctions linear above 2 mA.
     - no modelled reverse path
     - A new leaf, reverse_diode: one diodevss_4kv of the kit's ESD diodes from VSS to VDD, drawn with the kit's generator beside the clamp.
     - hbm_negative bench, row hbm_negative_clamp (at least -2.0 V); the leaf's own row reverse_drop in signoff/reverse_diode.toml.
   * - W3
     - At ff_hot the hold's mean less three sigma is 3.63 V, and 4 to 7 of the 150 sign-off hold samples stop the solver, so hold_mismatch is not measured.
     - a 3 sigma part holds the clamp on at ff_hot
     - The split cut raises the hold at ff_hot to about 4.0 V. The flag's threshold on GATE lay at GATE's level in the hold state, so the buffer sat at half of VDDL as the pair let go, which is where most stops came. MSHIFT is now 8 um, drawn, which moves that threshold well below, and the hold ramp runs with gear at reltol 1e-4. One of 150 samples still stops as the pair fires, so the hold mismatch rows stay in signoff/pending (doc/design_notes.md, Solver stops at the pair's switching).
     - rows hold_mismatch and hold_mismatch_high on 30 samples at every corner; make mc was not rerun on the final leaves (pending row mc_100).
   * - W4
     - A step 0.3 V above the trigger takes 200 to 407 ns to reach 10 mA, and 250 to 800 V pulses on a live rail leave 5.23 to 5.74 V at 50 ns.
     - out of reach with this topology
     - None. The leakage bound holds the string current near 0.45 uA at the trigger, and a coupled path cannot be qualified by the rail level.
     - rows level_speed and live_pulse_clamp, each with its three attempts in out_of_reach and listed in signoff/pending.
   * - W5
     - Every whole-clamp row read "on the schematic", because the benches' EOS_FLAG load, the kit's sg13g2_inv_1, came from its schematic.
     - a figure that misstates its source
     - The kit's inverter is taken from its layout, extracted ([[cell]] sg13g2_inv_1 with parasitics = "c").
     - the sign-off table's status column of signoff/bilevel_clamp.toml and signoff/bilevel_clamp_resistors.toml.
   * - W6
     - The review table quoted figures of the first cut beside rows whose figures had moved.
     - a reader takes old figures for current ones
     - Each section of this table now names the circuit its figures belong to, and the results table of the README holds the current figures.
     - The benches of make crossings, run on the final drawn leaves (doc/design_notes.md, Resistor crossings). make mc was not rerun on them (pending row mc_100).
   * - W7
     - make sim CORNER=tt TEMP=27 ended "4 of 14 benches failed", two of them for rows already listed, and the model's thyristor_fire bench stopped the solver on the schematic leaves.
     - the first command fails for a new user
     - make sim marks a miss of a row in signoff/pending as listed and fails only on other misses. The stops are not mended at their cause; the trigger ramps now run with gear at reltol 1e-4 and the hold ramp ends once both clamps let go (doc/design_notes.md, Solver stops at the pair's switching).
     - make sim CORNER=tt TEMP=27 and make sim CORNER=ss TEMP=-40 VDD=3.0 on clean clones of commit e7c0b39 (schematic leaves, flag with the 1 um MSHIFT; not rerun with the 8 um one). Both mark the listed misses (level_speed, live_pulse_clamp) as listed, and both still fail: at tt 1 of 30 trigger samples and 2 of 30 hold samples stopped the solver (2 of 17 benches failed), at ss_cold 1 of 30 hold samples (1 of 17). The model bench ran at both.
   * - W8
     - Drawn top, ff_hot: a 1 ns edge to 3.9 V pulses EOS_FLAG to VDDL, clamp under 5 mA.
     - EOS_FLAG misread as an event record
     - Documented in the datasheet and ports tables.
     - the top's edges bench at ff_hot, commit ea70149

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - X1
     - At fast MOS and 125 C the hold is 3.79, about 3.52 and 3.38 V at bcs, typical and wcs rhigh, while a shift of the whole detector has about 0.18 V of room.
     - the plan's requirement did not close
     - The split cut with its kick raises the hold without shifting the trigger, because the unpowered HBM rail no longer rests on the DC cut: 4.03, 3.76 and 3.57 V at bcs, typical and wcs (clean-clone run of commit e7c0b39). Typical is met; the rhigh term (0.45 V) is not cut, and three attempts on it are recorded.
     - signoff/bilevel_clamp_resistors.toml, rows at ff_typ_hot and the crossing rows at ff_wcs_hot and ss_bcs_cold.
