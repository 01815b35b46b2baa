Design review
=============

The plan of bilevel-clamp was read before design work by reviewers who had no part in it and saw only the requirements and the plan. They worked concrete cases by hand and reported the faults below, each with its failing case. A second reading of the plan added S1 to S3. The table gives the fix that the design carries and the bench, row or run that covers each case. Figures are from the schematic at the locked corners unless a run is named.

First review
------------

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
     - leak bench, rows leak_typical (0.085 uA) and leak_fast_hot (5.45 uA); the trigger bench prints istring_33_na and istring_trig_na (84 nA and 283 nA at tt).
   * - R2
     - A hold set by MFB's square law and RDET's temperature coefficient spreads by more than 1 V. The 10 ohm release bench cannot see a low hold.
     - risk; breaks the hold budget
     - The hysteresis is referred to the detector. MFB pulls DET down through MCUT, which mirrors the string current 40 times, so the pair lets go when the string current falls. The plan's switched rhigh segment was not used (see S1).
     - hold bench with a stiff rail, the project's row hold (3.84 to 4.78 V, 0.17 to 0.38 V under the trigger); make crossings. Open at ff_wcs_hot (3.47 V, listed in signoff/pending).
   * - R3
     - DET's capacitance to VSS makes it lag VDD by about 1 V on a 10 ns edge, while a large capacitance to VDD slows its recovery after a pulse.
     - breaks quiet rows or release
     - RDET is drawn over an n-well tied to VDD, MP's gate bootstraps to VDD, the first string well and MFB's drain are small.
     - ramp_fast and overshoot at ff_hot (1.03 mA and 1.74 mA peak), release at ss_cold (3.4e-8 uA). The extracted DET capacitance is not checked yet (layout_top).
   * - R4
     - At 3.9 V with the trigger at its low edge, the edge lag and coupled GATE start MFB, and the pair latches if the hold is under 3.9 V.
     - breaks quiet_overshoot rows
     - MFB has a 1 um channel and a threshold above the 0.5 V that the 3.9 V edge couples onto GATE, so the pair does not start.
     - make mc: overshoot at ff_hot over 30 fixed-seed samples peaks at 1.69 to 1.83 mA with GATE at most 0.49 V.
   * - R5
     - A detector sized for leakage needs 15 to 50 ns to pull DET down, while an unpowered HBM rail passes 6.5 V 0.6 ns after the trigger crossing.
     - breaks hbm_peak; risk to hbm_clamp
     - A 25 fF MIM capacitor on TAP opens MCUT within nanoseconds of an edge, and a boost pull-up charges GATE. RG times Cgd is about 2.5 ns, above the plan's 0.5 to 0.75 ns, because a smaller RG let MP leak at ff_hot.
     - hbm bench prints fire_ns (2.1 to 2.6 ns) and vdg_peak_v (at most 5.5 V); rows hbm_clamp (at most 3.35 V) and hbm_peak (stretch, 6.81 V at ss_hot, listed).
   * - R6
     - After the first crossing the trigger ramp keeps going, and the latched clamp cycles for about 1 ms on each run.
     - risk to CI time and the solver
     - The trigger bench stops just past 10 mA, with a 0.5 us maximum step. With no crossing the figure is the highest rail voltage reached, which fails the row.
     - trigger bench; the whole sign-off run takes about 1.5 minutes on 8 cores.
   * - R7
     - rhigh moves the trigger current by 25% either way, so fast MOS with wcs rhigh hot gives about 3.9 V and slow MOS with bcs rhigh cold about 5.0 V.
     - breaks trigger at the crossings
     - None found yet. Four detector variants were tried (doc/design_notes.md, Resistor crossings).
     - make crossings: 3.72 V at ff_wcs_hot and 5.29 V at ss_bcs_cold, both listed in signoff/pending.

Second reading
--------------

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
     - hbm bench: the rail is 2.6 to 3.4 V at 50 ns, and fire_ns is 2.1 to 2.6 ns.
   * - S2
     - On a live 3.6 V rail the supply resistor takes the HBM current, so the rail rises at about 0.67 V/ns, too slowly for coupled firing, and no row checks the rail.
     - risk; no row
     - The release bench prints the live rail at 50 ns and its peak, with the project's rows live_hbm_clamp and live_hbm_peak (stretch).
     - live_hbm_clamp met (at most 3.42 V); live_hbm_peak missed (7.1 to 8.0 V), listed in signoff/pending.
   * - S3
     - Sign-off lists only the leaves, so a top layout that swaps DET and GATE, or adds 20 fF to DET, passes every check.
     - breaks the extracted rows once drawn
     - A configuration of kind analog for the top cell, with DRC, LVS and the binding benches on its extracted netlist.
     - Not built yet; layout_top in signoff/pending.
