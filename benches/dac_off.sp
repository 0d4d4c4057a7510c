delay_line_off bias DAC current at every BIAS code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/schematic/delay_line_off.spice

.param vdd=1.5

xdut IN OUT CODE CODE CODE CODE CODE CODE CODE BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 EN VDD VSS delay_line_off
vdd VDD 0 {vdd}
vss VSS 0 0
ven EN 0 {vdd}
vin IN 0 0
vcode CODE 0 0

ebias0 BIAS0 0 VDD 0 0
ebias1 BIAS1 0 VDD 0 0
ebias2 BIAS2 0 VDD 0 0
ebias3 BIAS3 0 VDD 0 0
ebias4 BIAS4 0 VDD 0 0
ebias5 BIAS5 0 VDD 0 0
ebias6 BIAS6 0 VDD 0 0
ebias7 BIAS7 0 VDD 0 0

* The current is read from the VBN diode by its schematic name, so the bench
* runs on the schematic (signoff sim --schematic). The extraction adds only
* capacitance, which does not change an operating point.
.control
set num_threads=1
let bias = 0
let k = 0
let bit = 0
let current = 0

* Each operating point makes a plot of its own, which holds the node CODE
* among others, so the vectors are kept in the constant plot and each
* point's plot is dropped after its line.
echo dac_codes 256
while bias < 256
  let k = 0
  while k < 8
    let bit = floor(bias/2^k) - 2*floor(bias/2^(k+1))
    alter ebias$&k gain = $&bit
    let k = k + 1
  end
  op
  let current = @m.xdut.xbias_diode.msky130_fd_pr__nfet_01v8[id]
  echo dac $&bias $&current
  setplot const
  destroy all
  let bias = bias + 1
end
.endc
.end
