bias_lock lock: acquisition from reset and tracking compares
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/schematic/bias_lock.spice

.param vdd=1.5

xdut CLK RST_N INIT0 INIT1 INIT2 INIT3 INIT4 INIT5 INIT6 INIT7
+ BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 READY VDD VSS bias_lock
vdd VDD 0 {vdd}
vss VSS 0 0
cready READY 0 5f
cbias0 BIAS0 0 5f
cbias1 BIAS1 0 5f
cbias2 BIAS2 0 5f
cbias3 BIAS3 0 5f
cbias4 BIAS4 0 5f
cbias5 BIAS5 0 5f
cbias6 BIAS6 0 5f
cbias7 BIAS7 0 5f

* CLK at 1 MHz rises at 1 us and every 1 us after. Its edges are sharp,
* since with 2 ns edges and the tolerances of the long run below a phase
* counter of reset flip-flops toggled wrongly in ngspice.
vck CLK 0 pulse(0 {vdd} 999.9n 0.2n 0.2n 499.8n 1u)
vrst_n RST_N 0 pwl(0 0 2.2u 0 2.2002u {vdd})

* Start code 128. The start code is driven by plain sources, since with
* behavioural sources that follow VDD 20 us of the long run took over three
* times as long.
vinit0 INIT0 0 0
vinit1 INIT1 0 0
vinit2 INIT2 0 0
vinit3 INIT3 0 0
vinit4 INIT4 0 0
vinit5 INIT5 0 0
vinit6 INIT6 0 0
vinit7 INIT7 0 {vdd}

.control
set num_threads=1
option klu

* Acquisition from 128 and four tracking compares, to 100 us. The replica's
* ramps need trtol=1, since with the default the ton ramp ran 5 % short and
* the compares decided wrongly. The step is capped at 50 ns between the
* edges.
option reltol=1e-3 trtol=1
let release = 2
let cycles = 100
let stop = cycles*1u
tran 10n $&stop 0 50n
let timepoints = length(time)
let high = 0.5*v(VDD)[0]
let code = 0
let bit = 0
while bit < 8
  let code = code + 2^bit*(v(BIAS$&bit) gt high)
  let bit = bit + 1
end
let mixed = 0
let bit = 0
while bit < 8
  let mixed = mixed + (v(BIAS$&bit) gt 0.2*v(VDD)[0])*(v(BIAS$&bit) lt 0.8*v(VDD)[0])
  let bit = bit + 1
end
let is_ready = v(READY) gt high
let is_started = v(xdut.start) gt high

* Each cycle is read 50 ns before the rising edge that ends it. A code with
* a bit between 20 % and 80 % of VDD reads as -1.
echo lock_release $&release
echo lock_cycles_run $&cycles
echo lock_timepoints $&timepoints
let cycle = 1
let sampled = 0
let sampled_mixed = 0
let sampled_ready = 0
let sampled_start = 0
while cycle < cycles
  let at = (cycle + 1)*1u - 50n
  meas tran sampled find code at=$&at
  meas tran sampled_mixed find mixed at=$&at
  meas tran sampled_ready find is_ready at=$&at
  meas tran sampled_start find is_started at=$&at
  if sampled_mixed > 0.5
    let sampled = -1
  end
  echo lock_cycle $&cycle $&sampled $&sampled_ready $&sampled_start
  let cycle = cycle + 1
end
let settled = sampled
set settled_code = "$&settled"

* The replica's delay at the settled code, from a second run with the
* settled code as start code and tight tolerances. An odd start code skips
* the search, and the first compare starts at 5 us either way.
if settled >= 0
  let bit = 0
  while bit < 8
    let level = v(VDD)[0]*(floor(settled/2^bit) - 2*floor(settled/2^(bit + 1)))
    alter vinit$&bit dc = $&level
    let bit = bit + 1
  end
  option reltol=1e-4 trtol=1
  tran 1n 5.6u 0 20n
  let high = 0.5*v(VDD)[0]
  meas tran ton_delay trig v(xdut.start) val=$&high rise=1 targ v(xdut.ton) val=$&high rise=1
  let ton_ns = 1e9*ton_delay
  let fine_timepoints = length(time)
  echo lock_ton $settled_code $&ton_ns
  echo lock_fine_timepoints $&fine_timepoints
end
.endc
.end
