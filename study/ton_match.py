import concurrent.futures
import os
import re
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "build" / "schematic"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
SEEDS = range(1, 21)
CODE = 57
JOBS = int(os.environ.get("JOBS", "3"))

# the mismatch models at tt, as signoff's sample runs take them
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
          "corners/tt.spice"]
RESULT = re.compile(r"^match (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$", re.M)


# The replica is the transistor part of bias_lock, cut out of its schematic
# with start, ton and wake as ports, so that both ramps run from one edge at
# one BIAS code without the sequencer.
def replica(text):
    lines = []
    for line in text.splitlines():
        if line.startswith(".subckt bias_lock"):
            lines.append(".subckt replica start ton wake BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 VDD VSS")
        elif line.startswith(".ends"):
            lines.append(".ends replica")
        elif not line.startswith("X") or "sky130_fd_sc_hd__" not in line:
            lines.append(line)
    if not any(line.startswith(".subckt replica") for line in lines):
        raise SystemExit("ton_match: no bias_lock subcircuit in its schematic")
    return "\n".join(lines) + "\n"


def deck(seed, folder):
    bits = " ".join("ONE" if CODE >> bit & 1 else "ZERO" for bit in range(8))
    models = "\n".join(f".include {KIT / model}" for model in MODELS)
    return f"""ton_line against the lock's replica, seed {seed}
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
{models}
.option seed={seed}
.include {SCHEMATICS / 'ton_line.spice'}
.include {folder / 'replica.spice'}
vdd VDD 0 1.5
vss VSS 0 0
vone ONE 0 1.5
vzero ZERO 0 0
vin IN 0 pwl(0 0 2u 0 2.0002u 1.5)
xton IN OUT {bits} ONE VDD VSS ton_line
xreplica IN replica_ton ONE {bits} VDD VSS replica
cout OUT 0 5f
.control
set num_threads=1
option reltol=1e-4 trtol=1
tran 1n 2.6u 0 20n
meas tran line trig v(IN) val=0.75 rise=1 targ v(OUT) val=0.75 rise=1
meas tran copy trig v(IN) val=0.75 rise=1 targ v(replica_ton) val=0.75 rise=1
meas tran line_vbn find v(xton.vbn) at=2.1u
meas tran copy_vbn find v(xreplica.vbn) at=2.1u
meas tran line_trip find v(xton.ramp) when v(xton.trip)=0.75 rise=1
meas tran copy_trip find v(xreplica.ton_ramp) when v(xreplica.ton_trip)=0.75 rise=1
echo match $&line $&copy $&line_vbn $&copy_vbn $&line_trip $&copy_trip
.endc
.end
"""


def run(seed, folder):
    path = folder / f"seed_{seed}.sp"
    path.write_text(deck(seed, folder))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=600)
    found = RESULT.search(result.stdout)
    if not found:
        raise SystemExit(f"ton_match: seed {seed} printed no delays")
    return (seed, *map(float, found.groups()))


def main():
    folder = Path(tempfile.mkdtemp(prefix="ton_match."))
    for name in ("ton_line", "bias_lock"):
        if not (SCHEMATICS / f"{name}.spice").is_file():
            raise SystemExit(f"ton_match: {name}.spice is not built")
    (folder / "replica.spice").write_text(replica((SCHEMATICS / "bias_lock.spice").read_text()))
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        rows = sorted(pool.map(lambda seed: run(seed, folder), SEEDS))
    ratios = []
    vbns = []
    trips = []
    print("seed  ton_line (ns)  replica (ns)  ratio - 1 (%)  VBN difference (mV)  ramp span ratio - 1 (%)")
    for seed, line, copy, line_vbn, copy_vbn, line_trip, copy_trip in rows:
        ratios.append(line / copy - 1)
        vbns.append(line_vbn - copy_vbn)
        trips.append((1.5 - line_trip) / (1.5 - copy_trip) - 1)
        print(f"{seed:4d}  {1e9 * line:13.2f}  {1e9 * copy:12.2f}  {100 * ratios[-1]:13.2f}  "
              f"{1e3 * vbns[-1]:19.2f}  {100 * trips[-1]:23.2f}")
    print(f"BIAS {CODE}, {len(ratios)} seeds: delay ratio mean {100 * statistics.mean(ratios):.2f} %, "
          f"sigma {100 * statistics.stdev(ratios):.2f} %, least {100 * min(ratios):.2f} %, "
          f"greatest {100 * max(ratios):.2f} %; VBN difference sigma {1e3 * statistics.stdev(vbns):.2f} mV; "
          f"ramp span ratio sigma {100 * statistics.stdev(trips):.2f} %")


if __name__ == "__main__":
    main()
