* flag delay bench

.include ../spice/flag.sp

* GATE rises to 3.3 V in 1 ns, as the clamp gate does when the pair fires
vgate gate 0 pwl(0 0 1n 0 2n 3.3)

* core supply and a minimum inverter with its wire on EOS_FLAG
vcore vddl 0 {vddl}
vhalf half 0 {vddl / 2}
xdut gate vddl flag 0 flag
xload flag_b flag vddl 0 sg13g2_inv_1
cflag flag 0 20f

.control
save v(gate) v(flag) v(half)
tran 5p 20n

* delay from GATE at 1.0 V to EOS_FLAG at half of VDDL
meas tran tgate when v(gate)=1.0 rise=1
meas tran tflag when v(flag)=v(half) rise=1
let delay_ns = 1e9 * (tflag - tgate)
print delay_ns
.endc

.end
