comparator_vx decisions and device voltages over the VX range
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/schematic/comparator_vx.spice

.param vdd=1.5
.param level=0

xdut INP INN CLKB Q QB VDD VSS comparator_vx
vdd VDD 0 {vdd}
vss VSS 0 0

* reset for 5 ns, then one decision until the window ends at 24 ns
vclock CLKB 0 pulse({vdd} 0 4.95n 100p 100p 20n 40n)

* VX held at LEVEL against PGND
vplus INP 0 {level}
vminus INN 0 0

.ic v(q)=0

.control
set num_threads=1

* VX from a diode drop below PGND to a diode drop above PVIN, with PVIN = VDD
let top = @vdd[dc]
let levels = vector(16)
let levels[0] = -0.7
let levels[1] = -0.5
let levels[2] = -0.3
let levels[3] = -0.1
let levels[4] = -0.03
let levels[5] = -0.01
let levels[6] = 0.01
let levels[7] = 0.03
let levels[8] = 0.1
let levels[9] = 0.3
let levels[10] = 0.5
let levels[11] = 0.8
let levels[12] = 1.0
let levels[13] = top
let levels[14] = top + 0.35
let levels[15] = top + 0.7

let wrong_decisions = 0
let range_low_v = -0.7
let range_high_v = top + 0.7
let core_max_v = 0
let core_normal_v = 0
let stress_normal_v = 0
let stress_low_gs_v = 0
let stress_low_gd_v = 0
let stress_low_gw_v = 0
let stress_high_gs_v = 0
let stress_high_gd_v = 0
let stress_high_gw_v = 0
let junction_max_v = 0
let case = 0
while case < 16
  let value = levels[case]
  alterparam level = $&value
  reset
  tran 10p 24n 0 10p
  let last = length(time) - 1

  * a decision counts when the latch has split, the RS latch agrees with it and Q gives the sign of VX
  let split = abs(v(xdut.out_p)[last] - v(xdut.out_n)[last])
  let agree = (v(xdut.out_p)[last] lt v(xdut.out_n)[last]) - (v(q)[last] gt v(qb)[last])
  let high = v(q)[last] gt v(qb)[last]
  let right = (split gt 0.5*top) * (abs(agree) lt 0.5) * (high eq (value gt 0))
  if right < 0.5
    let wrong_decisions = wrong_decisions + 1
    if value < 0
      let range_low_v = max(range_low_v, levels[case + 1])
    else
      if range_high_v > levels[case - 1]
        let range_high_v = levels[case - 1]
      end
    end
  end

  * voltages across the INP devices, gate to source, drain and well
  let gate_source = vecmax(abs(v(inp) - v(xdut.tail)))
  let gate_drain = vecmax(abs(v(inp) - v(xdut.side_p)))
  let gate_well = vecmax(abs(v(inp) - v(vdd)))
  if (value ge -0.1) * (value le top) > 0.5
    let stress_normal_v = max(stress_normal_v, max(gate_source, max(gate_drain, gate_well)))
  end
  if case = 0
    let stress_low_gs_v = gate_source
    let stress_low_gd_v = gate_drain
    let stress_low_gw_v = gate_well
  end
  if case = 15
    let stress_high_gs_v = gate_source
    let stress_high_gd_v = gate_drain
    let stress_high_gw_v = gate_well
  end

  * Every other pair of device terminals, the INN pair and the drains of the INP pair included.
  * The pair drains to their n-well are junctions only and are kept apart.
  let junction = max(vecmax(v(vdd) - v(xdut.side_p)), vecmax(v(vdd) - v(xdut.side_n)))
  let junction_max_v = max(junction_max_v, junction)
  let core = 0
  let core = max(core, vecmax(abs(v(xdut.tail) - v(clkb))))
  let core = max(core, vecmax(abs(v(clkb) - v(vdd))))
  let core = max(core, vecmax(abs(v(xdut.tail) - v(vdd))))
  let core = max(core, vecmax(abs(v(inn) - v(xdut.tail))))
  let core = max(core, vecmax(abs(v(inn) - v(xdut.side_n))))
  let core = max(core, vecmax(abs(v(inn) - v(vdd))))
  let core = max(core, vecmax(abs(v(xdut.tail) - v(xdut.side_n))))
  let core = max(core, vecmax(abs(v(xdut.tail) - v(xdut.side_p))))
  let core = max(core, vecmax(abs(v(xdut.out_n) - v(xdut.side_p))))
  let core = max(core, vecmax(abs(v(xdut.out_p) - v(xdut.side_p))))
  let core = max(core, vecmax(abs(v(xdut.out_p) - v(xdut.side_n))))
  let core = max(core, vecmax(abs(v(xdut.out_n) - v(xdut.side_n))))
  let core = max(core, vecmax(abs(v(xdut.out_p) - v(xdut.out_n))))
  let core = max(core, vecmax(abs(v(xdut.out_p) - v(vdd))))
  let core = max(core, vecmax(abs(v(xdut.out_n) - v(vdd))))
  let core = max(core, vecmax(abs(v(xdut.out_p) - v(vss))))
  let core = max(core, vecmax(abs(v(xdut.out_n) - v(vss))))
  let core = max(core, vecmax(abs(v(xdut.out_p) - v(clkb))))
  let core = max(core, vecmax(abs(v(xdut.out_n) - v(clkb))))
  let core = max(core, vecmax(abs(v(xdut.side_p) - v(clkb))))
  let core = max(core, vecmax(abs(v(xdut.side_n) - v(clkb))))
  let core = max(core, vecmax(abs(v(xdut.side_p) - v(vss))))
  let core = max(core, vecmax(abs(v(xdut.side_n) - v(vss))))
  let core = max(core, vecmax(abs(v(clkb) - v(vss))))
  let core = max(core, vecmax(abs(v(xdut.stack_q) - v(xdut.out_p))))
  let core = max(core, vecmax(abs(v(xdut.stack_qb) - v(xdut.out_n))))
  let core = max(core, vecmax(abs(v(xdut.stack_q) - v(vdd))))
  let core = max(core, vecmax(abs(v(xdut.stack_qb) - v(vdd))))
  let core = max(core, vecmax(abs(v(xdut.stack_q) - v(q))))
  let core = max(core, vecmax(abs(v(xdut.stack_q) - v(qb))))
  let core = max(core, vecmax(abs(v(xdut.stack_qb) - v(q))))
  let core = max(core, vecmax(abs(v(xdut.stack_qb) - v(qb))))
  let core = max(core, vecmax(abs(v(q) - v(qb))))
  let core = max(core, vecmax(abs(v(q) - v(vdd))))
  let core = max(core, vecmax(abs(v(qb) - v(vdd))))
  let core = max(core, vecmax(abs(v(q) - v(vss))))
  let core = max(core, vecmax(abs(v(qb) - v(vss))))
  let core = max(core, vecmax(abs(v(q) - v(xdut.out_p))))
  let core = max(core, vecmax(abs(v(qb) - v(xdut.out_n))))
  let core = max(core, vecmax(abs(v(vdd) - v(vss))))
  let core_max_v = max(core_max_v, core)
  if (value ge -0.1) * (value le top) > 0.5
    let core_normal_v = max(core_normal_v, core)
  end
  let case = case + 1
end

print wrong_decisions range_low_v range_high_v
print stress_low_gs_v stress_low_gd_v stress_low_gw_v
print stress_high_gs_v stress_high_gd_v stress_high_gw_v
print stress_normal_v core_normal_v core_max_v junction_max_v
.endc
.end
