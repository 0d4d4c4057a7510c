comparator_vx input offset at 0 V common mode
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/schematic/comparator_vx.spice

.param vdd=1.5
.param shift=0
.param difference=0

xdut INP INN CLKB Q QB VDD VSS comparator_vx

* supplies and clock, a decision starts on the falling edge of CLKB
vdd VDD 0 {vdd}
vss VSS 0 0
vclock CLKB 0 pulse({vdd} 0 50p 100p 100p 50n 100n)

* inputs about PGND, shift in series with INP
vplus source_p 0 {difference/2}
vshift INP source_p {shift}
vminus INN 0 {-difference/2}

* Q starts low as after a low decision, so any hysteresis of the RS latch counts into the offset
.ic v(q)=0

.control
set num_threads=1

* binary search, +-64 mV to 1/8 mV
* A trial within about 1/16 mV of the threshold can hold the latch at its balance point for 15 ns at ss
* and -40 C, so a trial that has not settled in 20 ns is run again for 45 ns of the 50 ns high phase.
let first_window = 20n
let last_window = 45n
let low = -0.064
let high = 0.064
let low_moved = 0
let high_moved = 0
let unresolved = 0
let step = 0
while step < 10
  let middle = (low + high)/2
  alterparam difference = $&middle
  let attempt = 0
  let unsettled = 1
  while unsettled > 0.5 & attempt < 2
    let window = first_window + attempt*(last_window - first_window)
    reset
    tran 100p $&window 0 100p
    let last = length(time) - 1
    let split = abs(v(xdut.out_p)[last] - v(xdut.out_n)[last])
    let swing = abs(v(q)[last] - v(qb)[last])
    let agree = (v(xdut.out_p)[last] lt v(xdut.out_n)[last]) - (v(q)[last] gt v(qb)[last])
    let unsettled = (split lt 0.5*v(vdd)[last]) + (swing lt 0.5*v(vdd)[last]) + abs(agree)
    let attempt = attempt + 1
  end
  if unsettled > 0.5
    let unresolved = unresolved + 1
  end
  if v(q)[last] > v(qb)[last]
    let high = middle
    let high_moved = 1
  else
    let low = middle
    let low_moved = 1
  end
  let step = step + 1
end

* a trial whose latch or RS latch has not settled, or a threshold outside the range that leaves one end unmoved, prints no figure
if unresolved > 0
  echo offset search: $&unresolved trials did not resolve within the window
else
  if low_moved * high_moved > 0
    let offset_mv = 500*(low + high)
    print offset_mv
  else
    echo offset search: the threshold lies outside +-64 mV
  end
end
.endc
.end
