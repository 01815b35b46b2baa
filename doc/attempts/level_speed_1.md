# Level path, attempt 1: string from VDD

A string of three 0.5 um / 5 um PMOS diodes from VDD down, with rhigh RSER (536 um) and RTAIL (670 um) at its foot, MSENSE and MCUT (4 um / 0.5 um) on TAP, RDET of 200 kohm, MP of 20 um, RG of 2.6 kohm and 1.5 pF on GATE.

Exploration decks on the schematic, tt, ss and ff at both temperature ends: the trigger spans 4.28 to 4.62 V and the temperature term -0.075 to +0.066 V, and the DC release reads at most 0.2 uA. A step from 3.6 V to the trigger plus 0.3 V takes 152 to 289 ns to reach 10 mA, against 20 ns. The unpowered 1 kV HBM leaves 6.10 V at 50 ns at ss_hot, which misses the locked hbm_clamp row, so the circuit was not adopted.
