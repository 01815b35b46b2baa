* flag delay bench

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELL

* GATE up to the corner supply in 1 ns and back after 20 ns, as the pair fires and lets go
vgate gate 0 pwl(0 0 1n 0 2n {vdd} 22n {vdd} 23n 0)
cgate gate 0 40f

* core supply and a minimum inverter with its wire on EOS_FLAG
vcore vddl 0 {vddl}
xflag gate vddl flag 0 flag
xload flag_b flag vddl 0 sg13g2_inv_1
cflag flag 0 20f

.control
tran 5p 45n

let vgate = v(gate)
let vflag = v(flag)
let vcore = v(vddl)
set wr_singlescale
set wr_vecnames
wrdata flag_delay.dat vgate vflag vcore
.endc

.end
