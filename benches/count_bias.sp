counter_bias count: start-code loads, both ends, the long carry and one acquisition
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/schematic/counter_bias.spice

.param vdd=1.5

xdut CK RST_N COUNT DOWN STEP0 STEP1 STEP2 STEP3 STEP4 STEP5 STEP6 STEP7
+ INIT0 INIT1 INIT2 INIT3 INIT4 INIT5 INIT6 INIT7
+ BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 VDD VSS counter_bias
vdd VDD 0 {vdd}
vss VSS 0 0

* CK at 10 MHz rises at 50 ns and every 100 ns after
vck CK 0 pulse(0 {vdd} 49.9n 0.2n 0.2n 49.8n 100n)

* Each input is a level of 0 or 1 from a PWL source, set by alter from the
* schedule below and scaled to VDD, so that it follows the corner's supply.
vrst_n rst_n_level 0 pwl(0 0 1n 0)
vcount count_level 0 pwl(0 0 1n 0)
vdown down_level 0 pwl(0 0 1n 0)
vstep0 step0_level 0 pwl(0 0 1n 0)
vstep1 step1_level 0 pwl(0 0 1n 0)
vstep2 step2_level 0 pwl(0 0 1n 0)
vstep3 step3_level 0 pwl(0 0 1n 0)
vstep4 step4_level 0 pwl(0 0 1n 0)
vstep5 step5_level 0 pwl(0 0 1n 0)
vstep6 step6_level 0 pwl(0 0 1n 0)
vstep7 step7_level 0 pwl(0 0 1n 0)
vinit0 init0_level 0 pwl(0 0 1n 0)
vinit1 init1_level 0 pwl(0 0 1n 0)
vinit2 init2_level 0 pwl(0 0 1n 0)
vinit3 init3_level 0 pwl(0 0 1n 0)
vinit4 init4_level 0 pwl(0 0 1n 0)
vinit5 init5_level 0 pwl(0 0 1n 0)
vinit6 init6_level 0 pwl(0 0 1n 0)
vinit7 init7_level 0 pwl(0 0 1n 0)
brst_n RST_N 0 v = v(VDD)*v(rst_n_level)
bcount COUNT 0 v = v(VDD)*v(count_level)
bdown DOWN 0 v = v(VDD)*v(down_level)
bstep0 STEP0 0 v = v(VDD)*v(step0_level)
bstep1 STEP1 0 v = v(VDD)*v(step1_level)
bstep2 STEP2 0 v = v(VDD)*v(step2_level)
bstep3 STEP3 0 v = v(VDD)*v(step3_level)
bstep4 STEP4 0 v = v(VDD)*v(step4_level)
bstep5 STEP5 0 v = v(VDD)*v(step5_level)
bstep6 STEP6 0 v = v(VDD)*v(step6_level)
bstep7 STEP7 0 v = v(VDD)*v(step7_level)
binit0 INIT0 0 v = v(VDD)*v(init0_level)
binit1 INIT1 0 v = v(VDD)*v(init1_level)
binit2 INIT2 0 v = v(VDD)*v(init2_level)
binit3 INIT3 0 v = v(VDD)*v(init3_level)
binit4 INIT4 0 v = v(VDD)*v(init4_level)
binit5 INIT5 0 v = v(VDD)*v(init5_level)
binit6 INIT6 0 v = v(VDD)*v(init6_level)
binit7 INIT7 0 v = v(VDD)*v(init7_level)
cbias0 BIAS0 0 5f
cbias1 BIAS1 0 5f
cbias2 BIAS2 0 5f
cbias3 BIAS3 0 5f
cbias4 BIAS4 0 5f
cbias5 BIAS5 0 5f
cbias6 BIAS6 0 5f
cbias7 BIAS7 0 5f

.control
set num_threads=1

* One entry for each rising edge of CK. A load entry holds RST_N low with
* its start code on INIT. A count entry raises COUNT and the step input of
* its bit, with DOWN at 0 or 1, or for 2 as the lock's compare decides
* against the target: down while the code lies above it. compose reads a
* minus sign as a subtraction, so no entry is negative.
compose loads values 1 1 0 0 1 0 0 0 0 1 0 0 0 0 1 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0
compose inits values 90 90 0 0 253 0 0 0 0 2 0 0 0 0 126 0 0 0 0 128 0 0 0 0 0 0 0 0 0 0
compose counts values 0 0 0 1 0 1 1 1 1 0 1 1 1 1 0 1 1 1 1 0 1 1 1 1 1 1 1 1 1 0
compose steps values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 6 5 4 3 2 1 0 0 0 0
compose downs values 0 0 0 0 0 0 0 0 0 0 1 1 1 1 0 0 0 1 1 0 2 2 2 2 2 2 2 2 2 0
let target = 181
let period = 100n
let edge = 0.2n
let cycles = length(loads)

* expected code after each edge and the levels of the inputs before it
let expected = vector(cycles)
let level_rst_n = vector(cycles)
let level_count = vector(cycles)
let level_down = vector(cycles)
let level_init = vector(cycles)
let code = -1
let held = 0
let n = 0
while n < cycles
  let level_rst_n[n] = 1 - loads[n]
  let level_count[n] = counts[n]
  let level_down[n] = downs[n]
  if downs[n] > 1
    let level_down[n] = 0
    if code > target
      let level_down[n] = 1
    end
  end
  if loads[n] > 0
    let held = inits[n]
    let code = inits[n]
  else
    if counts[n] > 0
      let next = code + 2^steps[n]
      if level_down[n] > 0
        let next = code - 2^steps[n]
      end
      if next >= 0
        if next <= 255
          let code = next
        end
      end
    end
  end
  let level_init[n] = held
  let expected[n] = code
  let n = n + 1
end

* a PWL vector for each input, each change ramped over one edge time as
* CK falls before the rising edge that it serves
let points = 2 + 4*(cycles - 1)
let wave = vector(points)
let input = 0
while input < 19
  let n = 0
  while n < cycles
    let value = level_rst_n[n]
    if input eq 1
      let value = level_count[n]
    end
    if input eq 2
      let value = level_down[n]
    end
    if input > 2
      if input < 11
        let value = 0
        if level_count[n] > 0
          if loads[n] eq 0
            if steps[n] eq input - 3
              let value = 1
            end
          end
        end
      end
    end
    if input > 10
      let bit = input - 11
      let value = floor(level_init[n]/2^bit) - 2*floor(level_init[n]/2^(bit + 1))
    end
    if n eq 0
      let wave[0] = 0
      let wave[1] = value
    else
      let wave[4*n - 2] = n*period
      let wave[4*n - 1] = last
      let wave[4*n] = n*period + edge
      let wave[4*n + 1] = value
    end
    let last = value
    let n = n + 1
  end
  if input eq 0
    alter vrst_n pwl = wave
  end
  if input eq 1
    alter vcount pwl = wave
  end
  if input eq 2
    alter vdown pwl = wave
  end
  if input > 2
    if input < 11
      let bit = input - 3
      alter vstep$&bit pwl = wave
    end
  end
  if input > 10
    let bit = input - 11
    alter vinit$&bit pwl = wave
  end
  let input = input + 1
end

* vectors that outlive the run
let timepoints = 0
let sampled = 0
let high = 0
let expected_code = 0
let index = 0

* The time step is capped at 10 ns between the edges, which the sources
* mark as breakpoints.
let stop = cycles*period + 50n
tran 10n $&stop
let timepoints = length(time)

* The code after edge n is sampled 10 ns before edge n + 1, on a copy of
* the outputs at every 10 ns. A bit between 20 % and 80 % of VDD makes the
* whole sample -1.
linearize v(bias0) v(bias1) v(bias2) v(bias3) v(bias4) v(bias5) v(bias6) v(bias7) v(vdd)
echo count_cycles $&cycles
let n = 0
while n < cycles
  let index = floor((n*period + 140n)/10n + 0.5)
  let sampled = 0
  let bit = 0
  while bit < 8
    let high = v(bias$&bit)[index]/v(vdd)[index]
    if high > 0.5
      let sampled = sampled + 2^bit
    end
    if high > 0.2
      if high < 0.8
        let sampled = -256
      end
    end
    let bit = bit + 1
  end
  if sampled < 0
    let sampled = -1
  end
  let expected_code = expected[n]
  echo count_cycle $&n $&expected_code $&sampled
  let n = n + 1
end
setplot const
print timepoints
.endc
.end
