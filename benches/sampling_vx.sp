comparator_vx sampling instant on a falling VX ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/schematic/comparator_vx.spice

.param vdd=1.5
.param crossing=0
.param inductance=10u
.param reference=0

* VX slew after the PMOS opens, IPK/CX with IPK = (PVIN - VOUT) TON / L, for TON 300 ns, CX 12 pF and PVIN = VDD
.param slew={(vdd - 0.8)*300n/(inductance*12p)}

xdut INP INN CLKB Q QB VDD VSS comparator_vx
vdd VDD 0 {vdd}
vss VSS 0 0

* CLKB falls through VDD/2 at 5 ns
vclock CLKB 0 pulse({vdd} 0 4.95n 100p 100p 45n 90n)

* VX falls from VDD through PGND at CROSSING after the clock edge and stops at a diode drop below it
vplus INP 0 pwl(0 {vdd} {5n + crossing - vdd/slew} {vdd} {5n + crossing + 0.7/slew} -0.7)
vminus INN 0 {reference}

.ic v(q)=0

.control
set num_threads=1

* The bench inductor at its nominal value and at both ends of its tolerance, then INN raised by
* 10 mV, which an ideal sampler would answer with a crossing 10 mV / slew later.
let inductances = vector(4)
let inductances[0] = 10u
let inductances[1] = 9u
let inductances[2] = 11u
let inductances[3] = 10u
let references = 0*vector(4)
let references[3] = 10m
let instants = vector(4)
let slews = vector(4)
let unresolved = 0
let outside = 0

* Binary search of the crossing time that flips the decision, +-2 ns to 1/4 ps. A crossing
* after the sampling instant leaves VX above PGND at the sample and sets Q.
* A crossing within a fraction of a picosecond of the instant can hold the latch at its balance point
* for over 15 ns at ss and -40 C, so a trial that has not settled by 20 ns is run again to 48 ns.
let first_window = 20n
let last_window = 48n
let case = 0
while case < 4
  let value = inductances[case]
  alterparam inductance = $&value
  let value = references[case]
  alterparam reference = $&value
  let early = -2n
  let late = 2n
  let early_moved = 0
  let late_moved = 0
  let step = 0
  while step < 14
    let middle = (early + late)/2
    alterparam crossing = $&middle
    let attempt = 0
    let unsettled = 1
    while unsettled > 0.5 & attempt < 2
      let window = first_window + attempt*(last_window - first_window)
      reset
      tran 5p $&window 0 20p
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
      let late = middle
      let late_moved = 1
    else
      let early = middle
      let early_moved = 1
    end
    let step = step + 1
  end
  if early_moved * late_moved < 0.5
    let outside = outside + 1
  end
  let instants[case] = 0.5e12*(early + late)
  let slews[case] = -1e-9*vecmin(deriv(v(inp)))
  let case = case + 1
end

* a trial that has not settled, or an instant outside the range, voids the figures
if unresolved > 0
  echo sampling search: $&unresolved trials did not resolve within the window
else
  if outside > 0
    echo sampling search: the sampling instant lies outside +-2 ns
  else
    let sampling_ps = instants[0]
    let sampling_9uh_ps = instants[1]
    let sampling_11uh_ps = instants[2]
    let slew_v_per_ns = slews[0]
    let slew_9uh_v_per_ns = slews[1]
    let slew_11uh_v_per_ns = slews[2]
    let offset_gain = (instants[3] - instants[0])*slews[0]/10
    print sampling_ps sampling_9uh_ps sampling_11uh_ps slew_v_per_ns slew_9uh_v_per_ns slew_11uh_v_per_ns
    print offset_gain
  end
end
.endc
.end
