delay_line_dead delay of one coarse unit with its starving devices fully on
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/schematic/delay_line_dead.spice

.param vdd=1.5

xdut IN OUT CODE CODE CODE CODE CODE CODE VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VSS delay_line_dead
vdd VDD 0 {vdd}
vss VSS 0 0
vcode CODE 0 0
cout OUT 0 5f
vin IN 0 pulse(0 {vdd} 200p 50p 50p 20n 40n)

* VBN is held at VDD from outside the cell, which turns every starving
* device fully on; the bias lock can only slow the units down from here.
vfull xdut.vbn 0 {vdd}

.control
set num_threads=1
tran 10p 4n 0 10p
meas tran first when v(xdut.tap_1)=0.5*v(vdd)[0] rise=1
meas tran last when v(xdut.tap_4)=0.5*v(vdd)[0] rise=1
let unstarved_unit_ps = 1e12*(last - first)/3
print unstarved_unit_ps
.endc
.end
