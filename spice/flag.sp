* EOS flag

.subckt flag GATE VDDL EOS_FLAG VSS

* down-shifter, the only device that sees GATE
* MSHIFT and the clamp are both sg13_hv NMOS. At 1 um MSHIFT met the load's few uA at about the clamp's
* current density at 10 mA, so the buffer sat at half of VDDL while the clamp held and ngspice stopped
* as the pair let go. Eight times the width moves the flag's threshold on GATE well below that level.
xmshift SHIFT GATE VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4

* weak load from the core supply
* a few uA, so GATE must pass the NMOS threshold before SHIFT falls
xmload SHIFT VSS VDDL VDDL sg13_lv_pmos w=0.15u l=2u ng=1

* power-up bootstrap, about 24 fF
* lifts SHIFT with VDDL, because the weak load alone left EOS_FLAG at 0.34 V during a 10 ns power-up
* 13 fF left 0.118 V at ss_cold once the drawn buffer's coupling to VDDL was extracted
xcboot VDDL SHIFT cap_cmim w=4u l=4u

* buffer
xn1 BUF1 SHIFT VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xp1 BUF1 SHIFT VDDL VDDL sg13_lv_pmos w=1.12u l=0.13u ng=1
xn2 BUF2 BUF1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xp2 BUF2 BUF1 VDDL VDDL sg13_lv_pmos w=1.12u l=0.13u ng=1
xn3 EOS_FLAG BUF2 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1
xp3 EOS_FLAG BUF2 VDDL VDDL sg13_lv_pmos w=2.24u l=0.13u ng=1

.ends flag
