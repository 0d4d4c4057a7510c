comparator_vout clock to Q at 0.8 V common mode
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/schematic/comparator_vout.spice

.param vdd=1.5
.param overdrive=1m

xdut INP INN CLK Q QB VDD VSS comparator_vout
vdd VDD 0 {vdd}
vss VSS 0 0

* two gate inputs of the sequencer and their wiring on each output
cq Q 0 5f
cqb QB 0 5f

* CLK rises at 10 ns, 50 ns and 90 ns
vclock CLK 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)

* INP low, high, low for the three decisions, each change 15 ns before its edge
vplus INP 0 pwl(0 {0.8 - overdrive} 35n {0.8 - overdrive} 35.1n {0.8 + overdrive} 75n {0.8 + overdrive} 75.1n {0.8 - overdrive})
vminus INN 0 0.8

.ic v(q)=0

.control
set num_threads=1

* Q rises after the second edge and QB after the third, and the slower of the two counts
alterparam overdrive = 1m
reset
tran 5p 130n 0 20p
meas tran q_1mv trig v(clk) val=0.5*v(vdd)[0] rise=2 targ v(q) val=0.5*v(vdd)[0] rise=1 td=49n
meas tran qb_1mv trig v(clk) val=0.5*v(vdd)[0] rise=3 targ v(qb) val=0.5*v(vdd)[0] rise=1 td=89n
let split_p = v(xdut.out_n) - v(xdut.out_p)
let split_n = v(xdut.out_p) - v(xdut.out_n)
meas tran latch_p_1mv trig v(clk) val=0.5*v(vdd)[0] rise=2 targ split_p val=0.5*v(vdd)[0] rise=1 td=49n
meas tran latch_n_1mv trig v(clk) val=0.5*v(vdd)[0] rise=3 targ split_n val=0.5*v(vdd)[0] rise=1 td=89n
let clock_to_q_1mv_ps = 1e12*max(q_1mv, qb_1mv)
let latch_1mv_ps = 1e12*max(latch_p_1mv, latch_n_1mv)
print latch_1mv_ps
print clock_to_q_1mv_ps

* supply energy of the cycle that starts 1 ns before the second edge
meas tran charge integ i(vdd) from=49n to=89n
let energy_fj = -1e15*charge*v(vdd)[0]
print energy_fj

alterparam overdrive = 10m
reset
tran 5p 130n 0 20p
meas tran q_10mv trig v(clk) val=0.5*v(vdd)[0] rise=2 targ v(q) val=0.5*v(vdd)[0] rise=1 td=49n
meas tran qb_10mv trig v(clk) val=0.5*v(vdd)[0] rise=3 targ v(qb) val=0.5*v(vdd)[0] rise=1 td=89n
let split_p = v(xdut.out_n) - v(xdut.out_p)
let split_n = v(xdut.out_p) - v(xdut.out_n)
meas tran latch_p_10mv trig v(clk) val=0.5*v(vdd)[0] rise=2 targ split_p val=0.5*v(vdd)[0] rise=1 td=49n
meas tran latch_n_10mv trig v(clk) val=0.5*v(vdd)[0] rise=3 targ split_n val=0.5*v(vdd)[0] rise=1 td=89n
let clock_to_q_10mv_ps = 1e12*max(q_10mv, qb_10mv)
let latch_10mv_ps = 1e12*max(latch_p_10mv, latch_n_10mv)
print latch_10mv_ps
print clock_to_q_10mv_ps
.endc
.end
