* EOS flag

.subckt flag GATE VDDL EOS_FLAG VSS

* down-shifter, the only device that sees GATE
xmshift SHIFT GATE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* weak load from the core supply
* a few uA, so GATE must pass the NMOS threshold before SHIFT falls
xmload SHIFT VSS VDDL VDDL sg13_lv_pmos w=0.15u l=2u ng=1

* keeper, a second load unit while EOS_FLAG is low
* SHIFT falls at twice the load current and rises at once, so it snaps and never rests between the rails
xmkeep SHIFT EOS_FLAG VDDL VDDL sg13_lv_pmos w=0.15u l=2u ng=1

* power-up bootstrap, about 24 fF
* lifts SHIFT with VDDL, because the weak load alone left EOS_FLAG at 0.34 V during a 10 ns power-up
xcboot VDDL SHIFT cap_cmim w=4u l=4u

* output stage, one inverter
* each further stage on SHIFT multiplied the solver's excursions into a NaN that stopped the run
xn EOS_FLAG SHIFT VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1
xp EOS_FLAG SHIFT VDDL VDDL sg13_lv_pmos w=2.24u l=0.13u ng=1

.ends flag
