import argparse
import sys

import numpy as np

from pulse_model import WAKING, Controller, Converter, Simulation, overrides, report

IL_OFF_LIMIT = 500e-6
SPAN_TARGET = 1e-3
START_CODES = (0, 21, 42, 63)
CYCLES = 4000
SETTLED_FROM = 2000

HIGHEST = ("il_off_max_ua", "span_mv", "ripple_mv", "burst_max", "burst_mean", "pulse_rate_khz",
           "edge_use", "code_max")
LOWEST = ("il_off_min_ua", "burst_min", "code_min")


def settled_figures(converter, controller):
    record = Simulation(converter, controller).run(CYCLES, vout_start=(converter.vl + converter.vh) / 2)
    pulses = record.window(SETTLED_FROM)
    if len(pulses["cycle"]) < 10:
        raise RuntimeError("fewer than 10 pulses in the settled window")

    # the first burst of the window may have begun before it
    bursts = pulses["burst"].astype(int)
    whole = bursts > bursts[0]
    sizes = np.bincount(bursts[whole] - bursts[whole].min())
    sizes = sizes[sizes > 0]

    settled_cycles = CYCLES - SETTLED_FROM
    wakes = sum(mode == WAKING for mode in record.modes[SETTLED_FROM:])
    swing = np.concatenate([record.low[SETTLED_FROM:], record.high[SETTLED_FROM:]])
    return {
        "il_off_max_ua": float(pulses["turn_off"].max() * 1e6),
        "il_off_min_ua": float(pulses["turn_off"].min() * 1e6),
        "span_mv": float(np.ptp(pulses["vout_start"]) * 1e3),
        "ripple_mv": float(np.ptp(swing) * 1e3),
        "burst_min": int(sizes.min()),
        "burst_max": int(sizes.max()),
        "burst_mean": float(sizes.mean()),
        "pulse_rate_khz": float(len(pulses["cycle"]) / (settled_cycles * converter.clk_period) / 1e3),
        "edge_use": float((len(pulses["cycle"]) + wakes) / settled_cycles),
        "code_min": int(pulses["code"].min()),
        "code_max": int(pulses["code"].max()),
    }


def worst(rows):
    """The worst of each figure over runs that differ only in their start code."""
    if not rows:
        raise ValueError("no runs to compare")
    combined = {}
    for key in rows[0]:
        values = [row[key] for row in rows]
        if key in HIGHEST:
            combined[key] = max(values)
        elif key in LOWEST:
            combined[key] = min(values)
        else:
            raise KeyError(f"no rule for the worst {key}")
    return combined


def judge(figures, span_target=None):
    failures = []
    if not figures["il_off_max_ua"] <= IL_OFF_LIMIT * 1e6:
        failures.append(f"IL at turn-off reaches {figures['il_off_max_ua']:.0f} uA")
    if not figures["il_off_min_ua"] >= -IL_OFF_LIMIT * 1e6:
        failures.append(f"IL at turn-off falls to {figures['il_off_min_ua']:.0f} uA")
    if span_target is not None and not figures["span_mv"] <= span_target * 1e3:
        failures.append(f"pulse starts span {figures['span_mv']:.2f} mV")
    return failures


def main(arguments):
    parser = argparse.ArgumentParser(description="turn-off loop over bursts of pulses, settled from several start codes")
    parser.add_argument("--cout", type=float, default=4.7e-6, help="output capacitor with the fix, F")
    parser.add_argument("--window", type=float, default=0.0, help="VH - VL with the fix, V")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="converter value for every run")
    options = parser.parse_args(arguments)

    try:
        common = overrides(options.set)
        if options.window < 0:
            raise ValueError(f"window must not be negative: {options.window}")
        plan = Converter(**common)
        fix = Converter(**{**common, "cout": options.cout, "vh": plan.vl + options.window})
        weak = {"vin": 1.35, "inductance": 12e-6, "load": 400.0}
        runs = {
            "plan_400": (Converter(**{**common, "load": 400.0}), "every"),
            "plan_800": (Converter(**{**common, "load": 800.0}), "every"),
            "first_400": (Converter(**{**common, "load": 400.0}), "first"),
            "first_800": (Converter(**{**common, "load": 800.0}), "first"),
            "plan_weak_400": (Converter(**{**common, **weak}), "every"),
            "fix_400": (Converter(**{**common, "cout": fix.cout, "vh": fix.vh, "load": 400.0}), "every"),
            "fix_800": (Converter(**{**common, "cout": fix.cout, "vh": fix.vh, "load": 800.0}), "every"),
            "fix_weak_400": (Converter(**{**common, **weak, "cout": fix.cout, "vh": fix.vh}), "every"),
        }
    except (TypeError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2

    results = []
    case_failures = []
    fix_failures = []
    for name, (converter, rule) in runs.items():
        rows = [settled_figures(converter, Controller(off_start=code, step_rule=rule)) for code in START_CODES]
        figures = worst(rows)
        if name == "plan_400":
            case_failures += judge(figures)
        if name.startswith("fix_"):
            fix_failures += [f"{name}: {failure}" for failure in judge(figures, SPAN_TARGET)]
        results += [(f"{name}.{key}", value) for key, value in figures.items()]
        results.append((f"{name}.within_limits", int(not judge(figures))))

    results += [
        ("plan.cout_uf", plan.cout * 1e6),
        ("plan.window_mv", (plan.vh - plan.vl) * 1e3),
        ("fix.cout_uf", fix.cout * 1e6),
        ("fix.window_mv", (fix.vh - fix.vl) * 1e3),
        ("case_holds", int(bool(case_failures))),
        ("fix.within_limits", int(not fix_failures)),
    ]
    return report(results, fix_failures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
