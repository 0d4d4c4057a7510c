delay_line_dead transfer over every code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/schematic/delay_line_dead.spice

.param vdd=1.5

xdut IN OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 EN VDD VSS delay_line_dead
vdd VDD 0 {vdd}
vss VSS 0 0
ven EN 0 {vdd}
cout OUT 0 5f

* IN rises through VDD/2 at 225 ps
vin IN 0 pulse(0 {vdd} 200p 50p 50p 20n 40n)

* Code bits follow VDD with a gain of 0 or 1, set by alter, so that no run
* expands the netlist again.
ecode0 CODE0 0 VDD 0 0
ecode1 CODE1 0 VDD 0 0
ecode2 CODE2 0 VDD 0 0
ecode3 CODE3 0 VDD 0 0
ecode4 CODE4 0 VDD 0 0
ecode5 CODE5 0 VDD 0 0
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
let target = 400p
let cap = 20p
let stop = 8n
let pedestal = 32
let top = 255
let low = 0
let high = top + 1
let low_step = 0
let high_step = 0
let low_first = 0
let high_first = 0
let next = 80
let last_bias = 0
let last_coarse = 0
let slope = 0
let floor_step = 0
let bias = 0
let code = 0
let k = 0
let bit = 0
let steps = 0
let points = 0
let runs = 0
let first_delay = 0
let last_delay = 0
let coarse = 0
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

* The bench searches a BIAS code of its own, where buck takes the code
* from the bias lock. It takes the code whose coarse step, a third of the
* delay from code 0 to code 48, lies nearest 400 ps. A larger BIAS code is
* faster. The DAC's pedestal is always on, so the step is taken as
* A/(BIAS + pedestal) + B, and from the second trial on each trial
* predicts the next code from the last two, inside the codes still open; a
* trial that did not switch is followed by the middle of the open codes. A
* trial whose output does not switch within the run keeps the 1 s set in
* its own plot before the measure, and counts as too slow.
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
  while k < 6
    let bit = floor(code/2^k) - 2*floor(code/2^(k+1))
    alter ecode$&k gain = $&bit
    let k = k + 1
  end
  tran 10p $&stop 0 $&cap
  let trial = 1
  meas tran trial trig v(in) val=0.5*v(vdd)[0] rise=1 targ v(out) val=0.5*v(vdd)[0] rise=1
  let first_delay = trial
  let points = points + length(time)
  let code = 48
  let k = 0
  while k < 6
    let bit = floor(code/2^k) - 2*floor(code/2^(k+1))
    alter ecode$&k gain = $&bit
    let k = k + 1
  end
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
    let low = bias
    let low_step = coarse
    let low_first = first_delay
  else
    let high = bias
    let high_step = coarse
    let high_first = first_delay
  end

  * next trial
  let next = floor((low + high)/2)
  if coarse < 0.5
    if steps = 0
      let next = floor((bias + pedestal)*coarse/target - pedestal + 0.5)
    else
      if last_coarse < 0.5
        let slope = (coarse - last_coarse)/(1/(bias + pedestal) - 1/(last_bias + pedestal))
        let floor_step = coarse - slope/(bias + pedestal)
        if slope > 0
          if target > floor_step
            let next = floor(slope/(target - floor_step) - pedestal + 0.5)
          end
        end
      end
    end
  end
  if next < low + 1
    let next = low + 1
  end
  if next > high - 1
    let next = high - 1
  end
  let last_bias = bias
  let last_coarse = coarse
  let steps = steps + 1
end

* the nearer of the two codes around the target, both measured above
let bias_code = high
let coarse = high_step
let shortest = high_first
if high > top
  let bias_code = low
  let coarse = low_step
  let shortest = low_first
end
if low > 0
  if high <= top
    if abs(low_step - target) < abs(high_step - target)
      let bias_code = low
      let coarse = low_step
      let shortest = low_first
    end
  end
end
let coarse_step_ps = 1e12*coarse
let k = 0
while k < 8
  let bit = floor(bias_code/2^k) - 2*floor(bias_code/2^(k+1))
  alter ebias$&k gain = $&bit
  let k = k + 1
end

* Every code, each run stopped after the output edge that the delays of
* codes 0 and 63 predict, by 0.2 ns and a sixteenth of the range, which leaves
* room for a line whose segments differ.
let code = 63
let k = 0
while k < 6
  let bit = floor(code/2^k) - 2*floor(code/2^(k+1))
  alter ecode$&k gain = $&bit
  let k = k + 1
end
tran 10p $&stop 0 $&cap
meas tran delay trig v(in) val=0.5*v(vdd)[0] rise=1 targ v(out) val=0.5*v(vdd)[0] rise=1
let longest = delay
let points = points + length(time)
let runs = runs + 1
echo transfer_codes 64
echo transfer_fine 16
let step = 0
while step < 64
  let k = 0
  while k < 6
    let bit = floor(step/2^k) - 2*floor(step/2^(k+1))
    alter ecode$&k gain = $&bit
    let k = k + 1
  end
  let stop = 225p + shortest + step*(longest - shortest)/63 + 0.2n + (longest - shortest)/16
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
