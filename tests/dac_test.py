import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from checks import check, finish, run_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "dac.py"
FIGURE = re.compile(r"(\w+) = (-?\d+(?:\.\d+)?)")
LSB = 1e-7

scratch = Path(tempfile.mkdtemp(prefix="dac_test."))


def text(currents, count=None):
    lines = [f"dac_codes {len(currents) if count is None else count}"]
    lines += [f"dac {code} {current:.9e}" for code, current in enumerate(currents)]
    return "\n".join(lines) + "\n"


def run(name, body):
    log = scratch / f"{name}.log"
    log.write_text(body)
    result = run_script(SCRIPT, log)
    return result, {name: float(number) for name, number in FIGURE.findall(result.stdout)}


def ideal():
    return [LSB * (16 + code) for code in range(256)]


def shifted(currents, moves):
    """CURRENTS with every code above each CODE moved by SHIFT LSB, {code: shift}, then tilted back so
    that the first and last codes keep their currents and the LSB is unchanged"""
    moved = list(currents)
    total = 0.0
    for code, shift in moves.items():
        for later in range(code + 1, len(moved)):
            moved[later] += shift * LSB
        total += shift
    return [current - total * LSB * code / (len(moved) - 1) for code, current in enumerate(moved)]


# the designed DAC: a pedestal of 16 LSB, so every step from code 18 on is within 3 %
result, figures = run("ideal", text(ideal()))
check("ideal", result.returncode == 0 and figures.get("step_3pct_from") == 18
      and abs(figures.get("pedestal_lsb", 0) - 16) < 1e-3 and abs(figures.get("lsb_na", 0) - 100) < 1e-3
      and figures.get("monotonic") == 1, result.stdout.replace("\n", " ") or result.stderr)

# a step of just over and just under 3 % at code 40
for name, percent, expected in (("step past the limit", 3.01, 41), ("step inside the limit", 2.99, 18)):
    currents = ideal()
    target = currents[40] * percent / 100
    currents = shifted(currents, {40: target / LSB - 1})
    currents[41] = currents[40] + target
    result, figures = run(name.replace(" ", "_"), text(currents))
    check(name, result.returncode == 0 and figures.get("step_3pct_from") == expected,
          f"step_3pct_from {figures.get('step_3pct_from')}, expected {expected}")

# the largest and smallest DNL in both orders
for name, moves, key, code in (
        ("larger rise first", {10: 0.5, 200: 0.3}, "dnl_max_code", 10),
        ("larger rise second", {10: 0.3, 200: 0.5}, "dnl_max_code", 200),
        ("larger fall first", {10: -0.6, 200: -0.4}, "dnl_min_code", 10),
        ("larger fall second", {10: -0.4, 200: -0.6}, "dnl_min_code", 200)):
    result, figures = run(name.replace(" ", "_"), text(shifted(ideal(), moves)))
    check(name, result.returncode == 0 and figures.get(key) == code, f"{key} {figures.get(key)}, expected {code}")

# a falling step
result, figures = run("not_monotonic", text(shifted(ideal(), {127: -1.5})))
check("falling step", result.returncode == 0 and figures.get("monotonic") == 0 and figures.get("dnl_min_code") == 127,
      f"monotonic {figures.get('monotonic')}, dnl_min_code {figures.get('dnl_min_code')}")

# inputs that must be refused
good = text(ideal())
line = f"dac 100 {ideal()[100]:.9e}"
for name, body in (
        ("missing code", good.replace(line + "\n", "")),
        ("garbled line", good.replace(line, line + " extra")),
        ("not a number", good.replace(line, "dac 100 n/a")),
        ("not finite", good.replace(line, "dac 100 nan")),
        ("out of order", good.replace(line, line.replace("dac 100", "dac 101"))),
        ("no count line", good.split("\n", 1)[1]),
        ("count too large", text(ideal(), count=257)),
        ("falling current", text(list(reversed(ideal())))),
        ("empty log", "")):
    result, figures = run(name.replace(" ", "_"), body)
    check(name, result.returncode != 0 and not figures, (result.stderr.strip() or "exited 0").splitlines()[-1])

result = subprocess.run([sys.executable, str(SCRIPT), str(scratch / "absent.log")], capture_output=True, text=True)
check("missing log", result.returncode != 0, result.stderr.strip() or "exited 0")

# The bench reads the DAC current from the VBN diode. At codes 0 and 255 on
# the schematic at tt the rise of that current must equal the rise of the
# supply current, since every other branch of the idle line is fixed.
deck = scratch / "supply.sp"
deck.write_text(f"""dac supply check
.lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT / 'build' / 'schematic' / 'delay_line_off.spice'}
xdut 0 OUT 0 0 0 0 0 0 0 B B B B B B B B VDD VDD 0 delay_line_off
vdd VDD 0 1.5
vb B 0 0
.control
set num_threads=1
op
echo low $&@m.xdut.xbias_diode.msky130_fd_pr__nfet_01v8[id] $&i(vdd)
alter vb dc = 1.5
op
echo high $&@m.xdut.xbias_diode.msky130_fd_pr__nfet_01v8[id] $&i(vdd)
.endc
.end
""")
result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
points = {words[0]: (float(words[1]), -float(words[2]))
          for words in (line.split() for line in result.stdout.splitlines()) if len(words) == 3 and words[0] in ("low", "high")}
if len(points) == 2:
    diode = points["high"][0] - points["low"][0]
    supply = points["high"][1] - points["low"][1]
    check("diode against supply", diode > 0 and abs(diode / supply - 1) < 0.01,
          f"DAC current from code 0 to 255 rises {1e6 * diode:.3f} uA in the diode and {1e6 * supply:.3f} uA in the supply")
else:
    check("diode against supply", False, f"ngspice gave no currents: {result.stderr.strip()[-200:]}")

finish()
