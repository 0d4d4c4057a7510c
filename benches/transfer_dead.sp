delay_line_dead transfer over every code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/schematic/delay_line_dead.spice

.param vdd=1.5
.param code=0
.param bias=32

xdut IN OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 EN VDD VSS delay_line_dead
vdd VDD 0 {vdd}
vss VSS 0 0
ven EN 0 {vdd}
cout OUT 0 5f

* IN rises through VDD/2 at 225 ps
vin IN 0 pulse(0 {vdd} 200p 50p 50p 20n 40n)

* code bits, bit k of CODE and BIAS
vcode0 CODE0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vcode1 CODE1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 CODE2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 CODE3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode4 CODE4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode5 CODE5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vbias0 BIAS0 0 {vdd*(floor(bias/1) - 2*floor(bias/2))}
vbias1 BIAS1 0 {vdd*(floor(bias/2) - 2*floor(bias/4))}
vbias2 BIAS2 0 {vdd*(floor(bias/4) - 2*floor(bias/8))}
vbias3 BIAS3 0 {vdd*(floor(bias/8) - 2*floor(bias/16))}
vbias4 BIAS4 0 {vdd*(floor(bias/16) - 2*floor(bias/32))}
vbias5 BIAS5 0 {vdd*(floor(bias/32) - 2*floor(bias/64))}

.control
set num_threads=1

* Vectors that outlive a run are made before the first one.
let target = 400p
let cap = 20p
let stop = 8n
let low = 0
let high = 63
let middle = 0
let steps = 0
let points = 0
let runs = 0
let first_delay = 0
let last_delay = 0
let coarse = 0
let choices = vector(2)
let coarse_steps = vector(2)
let choice = 0
let value = 0
let pick = 0
let bias_code = 0
let coarse_step_ps = 0
let shortest = 0
let longest = 0
let step = 0
let delay_ps = 0
let traversal_max = 0
let timepoints = 0
let timepoints_traversal = 0
let search_steps = 0

* The bias lock does not exist yet. In its place a binary search over the
* BIAS code finds the code whose coarse step, a third of the delay from
* code 0 to code 48, lies nearest 400 ps. A larger BIAS code is faster. A
* trial whose output does not switch within the run keeps the 1 s set in
* its own plot before the measure, and counts as too slow; the measure of
* an earlier plot would otherwise be read in its place.
while high - low > 1
  let middle = floor((low + high)/2)
  alterparam bias = $&middle
  alterparam code = 0
  reset
  tran 10p $&stop 0 $&cap
  let trial = 1
  meas tran trial trig v(in) val=0.5*v(vdd)[0] rise=1 targ v(out) val=0.5*v(vdd)[0] rise=1
  let first_delay = trial
  let points = points + length(time)
  alterparam code = 48
  reset
  tran 10p $&stop 0 $&cap
  let trial = 1
  meas tran trial trig v(in) val=0.5*v(vdd)[0] rise=1 targ v(out) val=0.5*v(vdd)[0] rise=1
  let last_delay = trial
  let points = points + length(time)
  let runs = runs + 2
  let coarse = (last_delay - first_delay)/3
  if last_delay > 0.5
    let coarse = 1
  end
  if coarse > target
    let low = middle
  else
    let high = middle
  end
  let steps = steps + 1
end

* the nearer of the two codes around the target
let choices[0] = low
let choices[1] = high
let choice = 0
while choice < 2
  let value = choices[choice]
  alterparam bias = $&value
  alterparam code = 0
  reset
  tran 10p $&stop 0 $&cap
  let trial = 1
  meas tran trial trig v(in) val=0.5*v(vdd)[0] rise=1 targ v(out) val=0.5*v(vdd)[0] rise=1
  let first_delay = trial
  let points = points + length(time)
  alterparam code = 48
  reset
  tran 10p $&stop 0 $&cap
  let trial = 1
  meas tran trial trig v(in) val=0.5*v(vdd)[0] rise=1 targ v(out) val=0.5*v(vdd)[0] rise=1
  let last_delay = trial
  let points = points + length(time)
  let runs = runs + 2
  let coarse_steps[choice] = (last_delay - first_delay)/3
  if last_delay > 0.5
    let coarse_steps[choice] = 1
  end
  let choice = choice + 1
end
let pick = 0
if abs(coarse_steps[1] - target) < abs(coarse_steps[0] - target)
  let pick = 1
end
let bias_code = choices[pick]
let coarse_step_ps = 1e12*coarse_steps[pick]
alterparam bias = $&bias_code

* Every code, each run stopped after the output edge that the delays of
* codes 0 and 63 predict, by 0.5 ns and a quarter of the range, which leaves
* room for a line whose segments differ.
alterparam code = 0
reset
tran 10p $&stop 0 $&cap
meas tran delay trig v(in) val=0.5*v(vdd)[0] rise=1 targ v(out) val=0.5*v(vdd)[0] rise=1
let shortest = delay
alterparam code = 63
reset
tran 10p $&stop 0 $&cap
meas tran delay trig v(in) val=0.5*v(vdd)[0] rise=1 targ v(out) val=0.5*v(vdd)[0] rise=1
let longest = delay
let runs = runs + 2
echo transfer_codes 64
echo transfer_fine 16
let step = 0
while step < 64
  alterparam code = $&step
  let stop = 225p + shortest + step*(longest - shortest)/63 + 0.5n + (longest - shortest)/4
  reset
  tran 10p $&stop 0 $&cap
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
print bias_code coarse_step_ps search_steps timepoints timepoints_traversal runs
.endc
.end
