ton_line delay near 300 ns and the step of the BIAS code there
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/schematic/ton_line.spice

.param vdd=1.5

xdut IN OUT BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 EN VDD VSS ton_line
vdd VDD 0 {vdd}
vss VSS 0 0
ven EN 0 {vdd}
cout OUT 0 5f

* IN rises at 2 us, once the DAC has settled from the operating point
vin IN 0 pwl(0 0 2u 0 2.0002u {vdd})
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
option reltol=1e-4 trtol=1

* The delay falls about as 1/(BIAS + 32), so each trial predicts the code
* for 300 ns from the last one. The code above the last trial is run too,
* for the step.
let target = 300n
let trial = 60
let trials = 0
let found = -1
let delays = 0*vector(256)
let timepoints = 0
let ton_code = 0
let ton_ns = 0
let ton_next_ns = 0
let ton_step_pct = 0
while trials < 6
  let bit = 0
  while bit < 8
    let level = floor(trial/2^bit) - 2*floor(trial/2^(bit + 1))
    alter ebias$&bit gain = $&level
    let bit = bit + 1
  end
  tran 1n 3.2u 0 20n
  let high = 0.5*v(VDD)[0]
  meas tran delay trig v(IN) val=$&high rise=1 targ v(OUT) val=$&high rise=1
  let delays[trial] = delay
  let timepoints = length(time)
  echo ton_trial $&trial $&delay $&timepoints
  let trials = trials + 1
  let next = floor((trial + 32)*delay/target - 32 + 0.5)
  if next < 0
    let next = 0
  end
  if next > 254
    let next = 254
  end
  if next eq trial
    if delays[next + 1] > 0
      let found = next
      let trials = 6
    else
      let next = next + 1
    end
  else
    if delays[next] > 0
      let found = next
      let trials = 6
    end
  end
  let trial = next
end
if found >= 0
  if delays[found + 1] eq 0
    let trial = found + 1
    let bit = 0
    while bit < 8
      let level = floor(trial/2^bit) - 2*floor(trial/2^(bit + 1))
      alter ebias$&bit gain = $&level
      let bit = bit + 1
    end
    tran 1n 3.2u 0 20n
    meas tran delay trig v(IN) val=$&high rise=1 targ v(OUT) val=$&high rise=1
    let delays[trial] = delay
    echo ton_trial $&trial $&delay
  end
  let ton_code = found
  let ton_ns = 1e9*delays[found]
  let ton_next_ns = 1e9*delays[found + 1]
  let ton_step_pct = 100*(delays[found] - delays[found + 1])/delays[found]
  setplot const
  print ton_code ton_ns ton_next_ns ton_step_pct timepoints
else
  echo ton: the search did not settle in 6 trials
end
.endc
.end
