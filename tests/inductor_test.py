import math
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import inductor
from inductor import Design, figures, judge, pulse, ring_closed, ring_integrated, zvs_limit
from pulse_model import Converter, single_pulse
from study_checks import check, close, finish

def refused(function, *arguments, **keywords):
    try:
        function(*arguments, **keywords)
    except (ValueError, KeyError, TypeError):
        return True
    return False


def conditions(found):
    return {name for name, _ in judge(found)}


part = Design()
lossless = part.lossless

# one pulse against hand calculation
peak, on_time, charge = pulse(lossless, 1.5, 10e-6)
check("IPK at 1.5 V and 10 uH is 21 mA", close(peak, 21e-3, 0.002), f"{peak * 1e3:.3f} mA")
check("NMOS on-time at 1.5 V is 262.5 ns", close(on_time, 262.5e-9, 0.002), f"{on_time * 1e9:.2f} ns")
check("charge a pulse is 5.91 nC", close(charge, 21e-3 / 2 * 562.5e-9, 0.002), f"{charge * 1e9:.3f} nC")
tt = figures(lossless, 1.5, 10e-6)
check("VX fall at 1.5 V and 10 uH is near CX VIN / IPK, 0.857 ns", close(tt["fall"], 12e-12 * 1.5 / 21e-3, 0.005),
      f"{tt['fall'] * 1e9:.4f} ns")
check("VX slew at 1.5 V and 10 uH is 1.75 V/ns", close(tt["slew"], 1.75e9, 0.005), f"{tt['slew'] / 1e9:.3f} V/ns")
at_zero = math.sqrt(16.5e-3 ** 2 - (0.8 ** 2 - 0.55 ** 2) * 12e-12 / 10e-6)
check("IL at VX = 0 follows from the conserved ring energy",
      close(ring_closed(lossless, 1.35, 16.5e-3, 10e-6)[1], at_zero, 1e-9))
vx_on = 40e-12 * 2.125e9 + 20e-3
check("VX at turn-on budget at 1.65 V and 10 uH is 105 mV",
      close(figures(lossless, 1.65, 10e-6)["vx_on"], vx_on, 0.002))

# the paper's figures
readings, nearest = inductor.ccm_readings()
check("boundary conduction gives 186.7 uH", close(readings["boundary"], 0.7 * 0.8 / 1.5 / 2e-3 / 1e6, 1e-9))
check("a ripple equal to the load gives 373.3 uH", close(readings["ripple_equal_load"], 373.33e-6, 1e-4))
check("a ripple equal to the load at half duty gives 350 uH", close(readings["half_duty"], 350e-6, 1e-9))
check("the half-duty reading is the nearest", nearest == "half_duty")
limit = 0.55 ** 2 * 300e-9 ** 2 / (12e-12 * (0.8 ** 2 - 0.55 ** 2))
check("the reversal limit at 1.35 V is 6.72 mH", close(zvs_limit(part, 1.35), limit, 1e-9))
check("no reversal limit where VIN is above 2 VOUT", math.isinf(zvs_limit(part, 1.65)))

# losses against the pulse model
peak, on_time, charge = pulse(part, 1.35, 12e-6)
modelled = single_pulse(Converter(vin=1.35, inductance=12e-6), 0.8, on_time=on_time)
check("IPK with losses agrees with the pulse model", close(modelled["peak"], peak, 1e-4),
      f"{modelled['peak'] * 1e3:.4f} mA against {peak * 1e3:.4f} mA")
check("the NMOS on-time with losses ends at zero current in the pulse model", abs(modelled["turn_off"]) < 1e-7,
      f"{modelled['turn_off'] * 1e6:.3f} uA")
check("charge with losses agrees with the pulse model", close(modelled["charge"], charge, 1e-3),
      f"{modelled['charge'] * 1e9:.4f} nC against {charge * 1e9:.4f} nC")

# integrated ring against the closed form
for vin in (1.35, 1.5, 1.65):
    for inductance in (8e-6, 12e-6, 1e-3):
        peak = pulse(lossless, vin, inductance)[0]
        closed = ring_closed(lossless, vin, peak, inductance)
        integrated = ring_integrated(lossless, vin, peak, inductance)
        check(f"integrated ring at {vin} V and {inductance * 1e6:g} uH agrees with the closed form",
              close(integrated[0], closed[0], 1e-4) and close(integrated[1], closed[1], 1e-4),
              f"{integrated} against {closed}")
check("integrated reversal limit at 1.35 V agrees with the closed form",
      close(inductor.zvs_limit_integrated(part, 1.35), limit, 1e-4))
check("integrated reversal limit at 1.65 V is unbounded", math.isinf(inductor.zvs_limit_integrated(part, 1.65)))
check("DCR lowers the integrated reversal limit", inductor.zvs_limit_integrated(part, 1.35, dcr=50.0) < limit)

# reversal condition at its limit
for name, ring in (("closed", ring_closed), ("integrated", ring_integrated)):
    below = ring(lossless, 1.35, 0.55 * 300e-9 / (0.999 * limit), 0.999 * limit)[1]
    above = ring(lossless, 1.35, 0.55 * 300e-9 / (1.001 * limit), 1.001 * limit)[1]
    check(f"{name}: L just below the limit reaches VX = 0 with current left", below > 0, f"{below}")
    check(f"{name}: L just above the limit reverses first", math.isnan(above), f"{above}")
check("judge passes the reversal condition just below the limit",
      "zvs" not in conditions(figures(lossless, 1.35, 0.999 * limit)))
check("judge fails the reversal condition just above the limit",
      "zvs" in conditions(figures(lossless, 1.35, 1.001 * limit)))

# judgement at each limit
check("the plan's tt corner passes every condition", not judge(tt), f"{judge(tt)}")
limits = (
    ("pulse length", "pulse", "pulse", 0.75e-6),
    ("pulse rate at 400 ohm", "rate", "rate_400", 1e6 / 1.5),
    ("pulse rate at 800 ohm", "rate", "rate_800", 1e6 / 1.5),
    ("VX at turn-on budget", "vx_on", "vx_on", 0.12),
    ("IL at turn-off budget", "il_off", "il_off", 450e-6),
    ("fall time", "fall_long", "fall", 1.4e-9),
)
for label, condition, key, value in limits:
    check(f"{label} just below its upper limit passes", condition not in conditions({**tt, key: value * 0.999}))
    check(f"{label} just above its upper limit fails", condition in conditions({**tt, key: value * 1.001}))
check("fall just above 0.5 ns passes", "fall_short" not in conditions({**tt, "fall": 0.5005e-9}))
check("fall just below 0.5 ns fails", "fall_short" in conditions({**tt, "fall": 0.4995e-9}))
check("a small positive current at VX = 0 passes", "zvs" not in conditions({**tt, "il_at_zero": 1e-9}))
check("a reversed current at VX = 0 fails", "zvs" in conditions({**tt, "il_at_zero": -1e-9}))
check("no crossing of VX = 0 fails", "zvs" in conditions({**tt, "il_at_zero": math.nan}))
check("a missing VX slew budget fails", "vx_on" in conditions({**tt, "vx_on": math.nan}))
check("a missing figure is refused", refused(judge, {key: value for key, value in tt.items() if key != "fall"}))

# bounds on L against hand calculation
vx_bound = inductor.bound(part, 1.65, "vx_on")
check("the VX budget bounds L from below at 8.5 uH", close(vx_bound, 0.85 * 300e-9 / (12e-12 * 2.5e9), 0.002),
      f"{vx_bound * 1e6:.4f} uH")
rate_bound = inductor.bound(part, 1.35, "rate")
check("the rate bound sits where 1.5 times the rate meets CLK",
      "rate" not in conditions(figures(part, 1.35, rate_bound * 0.999))
      and "rate" in conditions(figures(part, 1.35, rate_bound * 1.001)), f"{rate_bound * 1e6:.4f} uH")
check("the rate bound with losses lies below the lossless 13.9 uH",
      rate_bound < 0.55 * 300e-9 ** 2 * 1.35 * 400 * (1e6 / 1.5) / (2 * 0.8 ** 2))

# worst, least and greatest in both orders
rows = [{"value": 1.0, "name": "small"}, {"value": 2.0, "name": "large"}]
for order in (rows, rows[::-1]):
    high, high_row = inductor.extreme(order, "value", "highest")
    low, low_row = inductor.extreme(order, "value", "lowest")
    check("extreme picks the highest and lowest in either order",
          high == 2.0 and high_row["name"] == "large" and low == 1.0 and low_row["name"] == "small")
    check("a NaN wins the extreme in either order",
          math.isnan(inductor.extreme(order + [{"value": math.nan, "name": "void"}], "value", "highest")[0])
          and math.isnan(inductor.extreme([{"value": math.nan, "name": "void"}] + order, "value", "lowest")[0]))
readings = {"short": 300e-6, "long": 400e-6}
for order in (readings, dict(reversed(readings.items()))):
    check("the nearest reading is found in either order", inductor.nearest_reading(order, 320e-6) == "short")
for lower, upper in (([8.5e-6, 7.7e-6], [13.6e-6, 14.2e-6]), ([7.7e-6, 8.5e-6], [14.2e-6, 13.6e-6])):
    check("window keeps the tightest bounds in either order", inductor.window(lower, upper) == (8.5e-6, 13.6e-6))
for values in ([None, 2.0, math.nan], [math.nan, None, 2.0]):
    check("a NaN wins the tightest bound in either order",
          math.isnan(inductor.tightest(values, True)) and math.isnan(inductor.tightest(values, False)))
check("no bounds leave the window open", inductor.window([None], [None]) == (0.0, math.inf))
check("extreme refuses an empty corner list", refused(inductor.extreme, [], "value", "highest"))
check("nearest refuses an empty reading list", refused(inductor.nearest_reading, {}, 350e-6))
check("extreme refuses an unknown pick", refused(inductor.extreme, rows, "value", "worst"))

# garbled input
check("a negative inductance is refused", refused(Design, inductance=-10e-6))
check("a text inductance is refused", refused(Design, inductance="10u"))
check("a zero CX is refused", refused(Design, cx=0.0))
check("a NaN DCR is refused", refused(Design, dcr=math.nan))
check("a tolerance of 100 % is refused", refused(Design, tolerance=1.0))
check("VIN below VOUT is refused", refused(pulse, part, 0.7, 10e-6))
check("a NaN VIN is refused", refused(figures, part, math.nan, 10e-6))
check("an empty corner list is refused", refused(inductor.corner_list, " "))
check("an empty corner is refused", refused(inductor.corner_list, "1.35,,1.65"))
check("a text corner is refused", refused(inductor.corner_list, "1.35,high"))
check("an unknown design value is refused", refused(inductor.overrides, ["inductor=10e-6"], inductor.Design))

# the study as run
script = str(ROOT / "study" / "inductor.py")
start = time.monotonic()
run = subprocess.run([sys.executable, script], capture_output=True, text=True, timeout=60)
elapsed = time.monotonic() - start
check("the chosen part passes at every corner", run.returncode == 0 and "chosen.within_limits = 1" in run.stdout,
      f"exit {run.returncode}, {run.stderr[-200:]!r}")
check("the study runs in well under 10 s", elapsed < 5, f"{elapsed:.1f} s")
for arguments, condition in ((["--set", "tolerance=0.2"], "VX at turn-on"),
                             (["--set", "inductance=14e-6"], "kHz of pulses")):
    run = subprocess.run([sys.executable, script, *arguments], capture_output=True, text=True, timeout=60)
    check(f"{' '.join(arguments)} fails the study", run.returncode == 1 and condition in run.stderr,
          f"exit {run.returncode}, {run.stderr[-200:]!r}")

garbled = (
    ["--set", "inductance=-10e-6"],
    ["--set", "inductance=10u"],
    ["--set", "inductance"],
    ["--set", "inductor=10e-6"],
    ["--set", "cx=nan"],
    ["--set", "tolerance=1.2"],
    ["--vin", ""],
    ["--vin", "1.35,,1.65"],
    ["--vin", "0.75"],
)
for arguments in garbled:
    run = subprocess.run([sys.executable, script, *arguments], capture_output=True, text=True, timeout=60)
    check(f"inductor.py {' '.join(arguments)} is refused", run.returncode != 0 and " = " not in run.stdout,
          f"exit {run.returncode}, printed {run.stdout[:80]!r}")

finish()
