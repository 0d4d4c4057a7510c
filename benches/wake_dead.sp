delay_line_dead bias wake-up from EN and supply current while disabled
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/schematic/delay_line_dead.spice

.param vdd=1.5
.param bias=96
.param enabled=0

xdut IN OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 EN VDD VSS delay_line_dead
vdd VDD 0 {vdd}
vss VSS 0 0
vin IN 0 0
cout OUT 0 5f

* EN rises through VDD/2 at 100 ns
ven EN 0 pulse({enabled*vdd} {vdd} 95n 10n 10n 10u 20u)

vcode0 CODE0 0 0
vcode1 CODE1 0 0
vcode2 CODE2 0 0
vcode3 CODE3 0 0
vcode4 CODE4 0 0
vcode5 CODE5 0 0
vbias0 BIAS0 0 {vdd*(floor(bias/1) - 2*floor(bias/2))}
vbias1 BIAS1 0 {vdd*(floor(bias/2) - 2*floor(bias/4))}
vbias2 BIAS2 0 {vdd*(floor(bias/4) - 2*floor(bias/8))}
vbias3 BIAS3 0 {vdd*(floor(bias/8) - 2*floor(bias/16))}
vbias4 BIAS4 0 {vdd*(floor(bias/16) - 2*floor(bias/32))}
vbias5 BIAS5 0 {vdd*(floor(bias/32) - 2*floor(bias/64))}
vbias6 BIAS6 0 {vdd*(floor(bias/64) - 2*floor(bias/128))}
vbias7 BIAS7 0 {vdd*(floor(bias/128) - 2*floor(bias/256))}

.control
set num_threads=1

* VBN counts as settled once it stays within 1 mV of its value at 3 us.
let codes = vector(3)
let codes[0] = 32
let codes[1] = 96
let codes[2] = 255
let wakes = vector(3)
let index = 0
let value = 0
let wake_ns = 0
let wake_32_ns = 0
let wake_96_ns = 0
let wake_255_ns = 0
let enabled_current_ua = 0
let disabled_current_na = 0
while index < 3
  let value = codes[index]
  alterparam bias = $&value
  alterparam enabled = 0
  reset
  tran 1n 3u
  let last = length(time) - 1
  let late = abs(v(xdut.vbn) - v(xdut.vbn)[last]) gt 1m
  let wakes[index] = 1e9*(vecmax(time*late) - 100n)
  let index = index + 1
end
let wake_ns = vecmax(wakes)
let wake_32_ns = wakes[0]
let wake_96_ns = wakes[1]
let wake_255_ns = wakes[2]

* supply current with the line idle, enabled at BIAS 96 and disabled
alterparam bias = 96
alterparam enabled = 1
reset
op
let enabled_current_ua = -1e6*i(vdd)
alterparam enabled = 0
reset
op
let disabled_current_na = -1e9*i(vdd)
setplot const
print wake_ns wake_32_ns wake_96_ns wake_255_ns enabled_current_ua disabled_current_na
.endc
.end
