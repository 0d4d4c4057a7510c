import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import burst_pulses
import startup_mode
from pulse_model import Controller, Converter, Simulation, single_pulse
from study_checks import check, close, finish

# one pulse against hand calculation
lossless = Converter(dcr=0.0, ron_pmos=0.0, ron_nmos=0.0)
vout = 0.8
peak = (lossless.vin - vout) * lossless.ton / lossless.inductance
on_time = peak * lossless.inductance / vout
charge = peak / 2 * (lossless.ton + on_time)
pulse = single_pulse(lossless, vout, on_time=on_time)
check("peak current is (VIN - VOUT) TON / L", close(pulse["peak"], peak, 0.01),
      f"{pulse['peak'] * 1e3:.3f} mA against {peak * 1e3:.3f} mA")
check("charge is IPK / 2 (TON + NMOS on-time)", close(pulse["charge"], charge, 0.01),
      f"{pulse['charge'] * 1e9:.3f} nC against {charge * 1e9:.3f} nC")
check("current ends near zero", abs(pulse["turn_off"]) < 1e-6, f"{pulse['turn_off'] * 1e6:.2f} uA")

# turn-off threshold against hand calculation
threshold = lossless.turn_off_threshold(vout)
expected = vout * lossless.td / (2 * lossless.inductance)
check("turn-off threshold is VOUT TD / 2L", close(threshold, expected, 0.02),
      f"{threshold * 1e6:.1f} uA against {expected * 1e6:.1f} uA")
check("VX at TD is zero at the threshold", abs(lossless.vx_at_sample(vout, threshold)) < 1e-9)

# start-up balance at 400 ohm
rate = 1 / (4 * lossless.clk_period)
a = 2 * lossless.inductance / (lossless.vin * lossless.ton ** 2 * rate * lossless.load)
balance = (-1 + math.sqrt(1 + 4 * a * lossless.vin)) / (2 * a)
record = Simulation(lossless, Controller(startup=True)).run(2000)
settled = record.edge_vout[-400:].mean()
check("start-up mode settles where supply meets load", close(settled, balance, 0.015),
      f"{settled:.4f} V against {balance:.4f} V")
check("start-up mode does not end at 400 ohm", record.startup_exit is None)

# start-up judgement at limits
passing = {"exit_vout_v": 0.5, "regulation_cycle": 300}
check("start-up exit at 0.5 V passes", not startup_mode.judge(passing))
check("start-up exit just below 0.5 V fails", bool(startup_mode.judge({**passing, "exit_vout_v": 0.4999})))
check("start-up without regulation fails", bool(startup_mode.judge({**passing, "regulation_cycle": -1})))

# burst judgement at limits
inside = {"il_off_max_ua": 499.9, "il_off_min_ua": -499.9, "span_mv": 1.0}
check("IL at turn-off inside 500 uA passes", not burst_pulses.judge(inside, 1e-3))
check("IL at turn-off just above 500 uA fails", bool(burst_pulses.judge({**inside, "il_off_max_ua": 500.1})))
check("IL at turn-off just below -500 uA fails", bool(burst_pulses.judge({**inside, "il_off_min_ua": -500.1})))
check("span just above 1 mV fails", bool(burst_pulses.judge({**inside, "span_mv": 1.001}, 1e-3)))
check("a missing figure fails", bool(burst_pulses.judge({**inside, "span_mv": float("nan")}, 1e-3)))

# worst case in both orders
keys = burst_pulses.HIGHEST + burst_pulses.LOWEST
low = {key: 1 for key in keys}
high = {key: 2 for key in keys}
for order in ((low, high), (high, low)):
    picked = burst_pulses.worst(list(order))
    check("worst picks the extreme in either order",
          all(picked[key] == 2 for key in burst_pulses.HIGHEST)
          and all(picked[key] == 1 for key in burst_pulses.LOWEST))
try:
    burst_pulses.worst([{"unknown": 1}])
    check("worst refuses an unknown figure", False)
except KeyError:
    check("worst refuses an unknown figure", True)

# garbled input
garbled = (
    ["--set", "vin=1.5V"],
    ["--set", "vin"],
    ["--set", "inductor=10e-6"],
    ["--set", "cout=-1e-6"],
    ["--set", "off_bits=6.5"],
    ["--set", "vl=0.81"],
    ["--window", "-0.001"],
    ["--cout", "many"],
)
for script in ("startup_mode.py", "burst_pulses.py"):
    for arguments in garbled + ((["--cycle-limit", "0"],) if script == "startup_mode.py" else ()):
        run = subprocess.run([sys.executable, str(ROOT / "study" / script), *arguments],
                             capture_output=True, text=True, timeout=120)
        check(f"{script} {' '.join(arguments)} is refused",
              run.returncode != 0 and " = " not in run.stdout,
              f"exit {run.returncode}, printed {run.stdout[:80]!r}")

finish()
