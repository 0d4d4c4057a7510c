comparator_vx input kickback through 10 kOhm
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/schematic/comparator_vx.spice

.param vdd=1.5

xdut INP INN CLKB Q QB VDD VSS comparator_vx
vdd VDD 0 {vdd}
vss VSS 0 0
vclock CLKB 0 pulse({vdd} 0 1u 100p 100p {500n - 100p} 1u)
vplus source_p 0 0
vminus source_n 0 0
rplus source_p INP 10k
rminus source_n INN 10k

.control
set num_threads=1
tran 1n 4u

* the first cycle is left out, since the operating point holds the RS latch at its metastable point
let deviation_p = abs(v(INP) - v(source_p))
let deviation_n = abs(v(INN) - v(source_n))
meas tran kick_p max deviation_p from=2u to=4u
meas tran kick_n max deviation_n from=2u to=4u
if kick_p > kick_n
  let kickback_mv = 1000*kick_p
else
  let kickback_mv = 1000*kick_n
end
print kickback_mv
.endc
.end
