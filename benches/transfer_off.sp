delay_line_off transfer over every code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/schematic/delay_line_off.spice

.param vdd=1.5

* The ramp is slow and the output edge fast, and the default tolerances let
* the step run over the edge, so trtol and reltol are tightened, and the
* step cap of 5 ns only bounds the steps along the ramp.
.options trtol=1 reltol=1e-4

xdut IN OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 EN VDD VSS delay_line_off
vdd VDD 0 {vdd}
vss VSS 0 0
ven EN 0 {vdd}
cout OUT 0 5f

* IN rises through VDD/2 at 1.025 ns
vin IN 0 pulse(0 {vdd} 1n 50p 50p 5u 10u)

* Code bits follow VDD with a gain of 0 or 1, set by alter, so that no run
* expands the netlist again.
ecode0 CODE0 0 VDD 0 0
ecode1 CODE1 0 VDD 0 0
ecode2 CODE2 0 VDD 0 0
ecode3 CODE3 0 VDD 0 0
ecode4 CODE4 0 VDD 0 0
ecode5 CODE5 0 VDD 0 0
ecode6 CODE6 0 VDD 0 0
ebias0 BIAS0 0 VDD 0 0
ebias1 BIAS1 0 VDD 0 0
ebias2 BIAS2 0 VDD 0 0
ebias3 BIAS3 0 VDD 0 0
ebias4 BIAS4 0 VDD 0 0
ebias5 BIAS5 0 VDD 0 0
ebias6 BIAS6 0 VDD 0 0
ebias7 BIAS7 0 VDD 0 0

.control
set num_threads=1

* Vectors that outlive a run are made before the first one.
let target = 2n
let cap = 5n
let stop = 1.5u
let pedestal = 32
let top = 255
let low = 0
let high = top + 1
let low_lsb = 0
let high_lsb = 0
let low_first = 0
let high_first = 0
let next = 64
let bias = 0
let code = 0
let k = 0
let bit = 0
let lsb = 0
let steps = 0
let points = 0
let runs = 0
let first_delay = 0
let last_delay = 0
let bias_code = 0
* A search that ends at either end of the range measures no step, and the
* figure then stays at 100 %, which fails.
let bias_step_pct = 100
let lsb_ps = 0
let shortest = 0
let longest = 0
let step = 0
let delay_ps = 0
let traversal_max = 0
let timepoints = 0
let timepoints_traversal = 0
let search_steps = 0

* The bench searches a BIAS code of its own, where buck takes the code
* from the bias lock. It takes the code whose LSB, a 127th of the delay
* from code 0 to code 127, lies nearest 2 ns. The DAC's pedestal is always
* on, and the sink is longer than the VBN diode, so the LSB falls about as
* (BIAS + pedestal) to the power -0.77, and each trial predicts the next
* code from its own LSB, inside the codes still open. A trial whose output
* does not switch within the run keeps the 1 s set in its own plot before
* the measure, and counts as too slow.
while high - low > 1
  let bias = next
  let k = 0
  while k < 8
    let bit = floor(bias/2^k) - 2*floor(bias/2^(k+1))
    alter ebias$&k gain = $&bit
    let k = k + 1
  end
  let code = 0
  let k = 0
  while k < 7
    let bit = floor(code/2^k) - 2*floor(code/2^(k+1))
    alter ecode$&k gain = $&bit
    let k = k + 1
  end
  tran 1n $&stop 0 $&cap
  let trial = 1
  meas tran trial trig v(in) val=0.5*v(vdd)[0] rise=1 targ v(out) val=0.5*v(vdd)[0] rise=1
  let first_delay = trial
  let points = points + length(time)
  let code = 127
  let k = 0
  while k < 7
    let bit = floor(code/2^k) - 2*floor(code/2^(k+1))
    alter ecode$&k gain = $&bit
    let k = k + 1
  end
  tran 1n $&stop 0 $&cap
  let trial = 1
  meas tran trial trig v(in) val=0.5*v(vdd)[0] rise=1 targ v(out) val=0.5*v(vdd)[0] rise=1
  let last_delay = trial
  let points = points + length(time)
  let runs = runs + 2
  let lsb = (last_delay - first_delay)/127
  if last_delay > 0.5
    let lsb = 1
  end
  if lsb > target
    let low = bias
    let low_lsb = lsb
    let low_first = first_delay
  else
    let high = bias
    let high_lsb = lsb
    let high_first = first_delay
  end
  let next = floor((bias + pedestal)*(lsb/target)^1.3 - pedestal + 0.5)
  if next < low + 1
    let next = low + 1
  end
  if next > high - 1
    let next = high - 1
  end
  let steps = steps + 1
end

* The nearer of the two codes around the target, and the step of the DAC
* between them as the change of the LSB.
let bias_code = high
let lsb = high_lsb
let shortest = high_first
if high > top
  let bias_code = low
  let lsb = low_lsb
  let shortest = low_first
end
if low > 0
  if high <= top
    let bias_step_pct = 100*(low_lsb/high_lsb - 1)
    if abs(low_lsb - target) < abs(high_lsb - target)
      let bias_code = low
      let lsb = low_lsb
      let shortest = low_first
    end
  end
end
let lsb_ps = 1e12*lsb
let k = 0
while k < 8
  let bit = floor(bias_code/2^k) - 2*floor(bias_code/2^(k+1))
  alter ebias$&k gain = $&bit
  let k = k + 1
end

* Every code, each run stopped 20 ns after the output edge that the delay
* of code 0 and the LSB of the chosen code predict.
echo transfer_codes 128
echo transfer_bits 7
let step = 0
while step < 128
  let k = 0
  while k < 7
    let bit = floor(step/2^k) - 2*floor(step/2^(k+1))
    alter ecode$&k gain = $&bit
    let k = k + 1
  end
  let stop = 1n + shortest + step*lsb + 20n
  tran 1n $&stop 0 $&cap
  meas tran delay trig v(in) val=0.5*v(vdd)[0] rise=1 targ v(out) val=0.5*v(vdd)[0] rise=1
  let delay_ps = 1e12*delay
  echo transfer $&step $&delay_ps
  let points = points + length(time)
  let runs = runs + 1
  if length(time) > traversal_max
    let traversal_max = length(time)
  end
  let step = step + 1
end
let timepoints = points
let timepoints_traversal = traversal_max
let search_steps = steps
setplot const
print bias_code bias_step_pct lsb_ps search_steps timepoints timepoints_traversal runs
.endc
.end
