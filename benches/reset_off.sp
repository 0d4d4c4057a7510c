delay_line_off reset after the longest code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/schematic/delay_line_off.spice

.param vdd=1.5
.options trtol=1 reltol=1e-4

xdut IN OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 EN VDD VSS delay_line_off
vdd VDD 0 {vdd}
vss VSS 0 0
ven EN 0 {vdd}
cout OUT 0 5f

* IN high from 1 ns to 1 us, code 127, BIAS 51
vin IN 0 pulse(0 {vdd} 1n 50p 50p 1u 10u)
ecode0 CODE0 0 VDD 0 1
ecode1 CODE1 0 VDD 0 1
ecode2 CODE2 0 VDD 0 1
ecode3 CODE3 0 VDD 0 1
ecode4 CODE4 0 VDD 0 1
ecode5 CODE5 0 VDD 0 1
ecode6 CODE6 0 VDD 0 1
ebias0 BIAS0 0 VDD 0 1
ebias1 BIAS1 0 VDD 0 1
ebias2 BIAS2 0 VDD 0 0
ebias3 BIAS3 0 VDD 0 0
ebias4 BIAS4 0 VDD 0 1
ebias5 BIAS5 0 VDD 0 1
ebias6 BIAS6 0 VDD 0 0
ebias7 BIAS7 0 VDD 0 0

.control
set num_threads=1
tran 1n 1.2u 0 10n
meas tran idle_current find i(vdd) at=0.9n
meas tran delay trig v(in) val=0.5*v(vdd)[0] rise=1 targ v(out) val=0.5*v(vdd)[0] rise=1
meas tran out_reset trig v(in) val=0.5*v(vdd)[0] fall=1 targ v(out) val=0.5*v(vdd)[0] fall=1
meas tran ramp_reset trig v(in) val=0.5*v(vdd)[0] fall=1 targ v(xdut.ramp) val=v(vdd)[0]-0.01 rise=1
let delay_ns = 1e9*delay
let out_reset_ns = 1e9*out_reset
let ramp_reset_ns = 1e9*ramp_reset
let idle_current_ua = -1e6*idle_current
let timepoints = length(time)
print delay_ns out_reset_ns ramp_reset_ns idle_current_ua timepoints
.endc
.end
