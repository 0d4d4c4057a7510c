comparator_vx clock to Q at 0 V common mode
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/schematic/comparator_vx.spice

.param vdd=1.5
.param overdrive=1m

xdut INP INN CLKB Q QB VDD VSS comparator_vx
vdd VDD 0 {vdd}
vss VSS 0 0

* two gate inputs of the sequencer and their wiring on each output
cq Q 0 5f
cqb QB 0 5f

* CLKB falls through VDD/2 at 10 ns, 30 ns and 50 ns
vclock CLKB 0 pulse({vdd} 0 9.95n 100p 100p 9.9n 20n)

* INP low, high, low for the three decisions, each change 5 ns before its edge
vplus INP 0 pwl(0 {-overdrive} 25n {-overdrive} 25.1n {overdrive} 45n {overdrive} 45.1n {-overdrive})
vminus INN 0 0

.ic v(q)=0

.control
set num_threads=1

* Q rises after the second edge and QB after the third, and the slower of the two counts
alterparam overdrive = 1m
reset
tran 5p 70n 0 20p
meas tran q_1mv trig v(clkb) val=0.5*v(vdd)[0] fall=2 targ v(q) val=0.5*v(vdd)[0] rise=1 td=29n
meas tran qb_1mv trig v(clkb) val=0.5*v(vdd)[0] fall=3 targ v(qb) val=0.5*v(vdd)[0] rise=1 td=49n
let split_p = v(xdut.out_n) - v(xdut.out_p)
let split_n = v(xdut.out_p) - v(xdut.out_n)
meas tran latch_p_1mv trig v(clkb) val=0.5*v(vdd)[0] fall=2 targ split_p val=0.5*v(vdd)[0] rise=1 td=29n
meas tran latch_n_1mv trig v(clkb) val=0.5*v(vdd)[0] fall=3 targ split_n val=0.5*v(vdd)[0] rise=1 td=49n
let clock_to_q_1mv_ps = 1e12*max(q_1mv, qb_1mv)
let latch_1mv_ps = 1e12*max(latch_p_1mv, latch_n_1mv)
print latch_1mv_ps
print clock_to_q_1mv_ps

* supply energy of the cycle that starts 1 ns before the second edge
meas tran charge integ i(vdd) from=29n to=49n
let energy_fj = -1e15*charge*v(vdd)[0]
print energy_fj

alterparam overdrive = 10m
reset
tran 5p 70n 0 20p
meas tran q_10mv trig v(clkb) val=0.5*v(vdd)[0] fall=2 targ v(q) val=0.5*v(vdd)[0] rise=1 td=29n
meas tran qb_10mv trig v(clkb) val=0.5*v(vdd)[0] fall=3 targ v(qb) val=0.5*v(vdd)[0] rise=1 td=49n
let split_p = v(xdut.out_n) - v(xdut.out_p)
let split_n = v(xdut.out_p) - v(xdut.out_n)
meas tran latch_p_10mv trig v(clkb) val=0.5*v(vdd)[0] fall=2 targ split_p val=0.5*v(vdd)[0] rise=1 td=29n
meas tran latch_n_10mv trig v(clkb) val=0.5*v(vdd)[0] fall=3 targ split_n val=0.5*v(vdd)[0] rise=1 td=49n
let clock_to_q_10mv_ps = 1e12*max(q_10mv, qb_10mv)
let latch_10mv_ps = 1e12*max(latch_p_10mv, latch_n_10mv)
print latch_10mv_ps
print clock_to_q_10mv_ps
.endc
.end
