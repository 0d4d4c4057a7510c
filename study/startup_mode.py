import argparse
import sys

import numpy as np

from pulse_model import Controller, Converter, Simulation, overrides, report

EXIT_VOUT_MIN = 0.5
PLAN_CYCLES = 3000
AFTER_EXIT_CYCLES = 1500
START_CODE = 32

CASES = {
    "tt_800": {"load": 800.0},
    "tt_400": {"load": 400.0},
    "weak_800": {"vin": 1.35, "inductance": 12e-6, "load": 800.0},
    "weak_400": {"vin": 1.35, "inductance": 12e-6, "load": 400.0},
}


def first_cycle(condition):
    hits = np.flatnonzero(condition)
    return int(hits[0]) if len(hits) else -1


def plan_figures(converter):
    record = Simulation(converter, Controller(off_start=START_CODE, startup=True)).run(PLAN_CYCLES)
    tail = record.edge_vout[-400:]
    return {
        "mode_ends": int(record.startup_exit is not None),
        "mode_end_cycle": -1 if record.startup_exit is None else record.startup_exit,
        "end_vout_mean_v": float(tail.mean()),
        "end_vout_max_v": float(tail.max()),
        "peak_current_ma": float(record.pulses["peak"].max() * 1e3),
    }


def fix_figures(converter, cycle_limit):
    controller = Controller(off_start=START_CODE, startup=True, startup_limit=cycle_limit)
    record = Simulation(converter, controller).run(cycle_limit + AFTER_EXIT_CYCLES)
    exit_cycle = record.startup_exit
    if exit_cycle is None:
        raise RuntimeError("start-up mode did not end")
    regulation = first_cycle(record.edge_vout[exit_cycle:] > converter.vl)
    return {
        "half_volt_cycle": first_cycle(record.edge_vout >= EXIT_VOUT_MIN),
        "exit_cycle": exit_cycle,
        "exit_by_count": int(record.startup_exit_by_count),
        "exit_vout_v": float(record.edge_vout[exit_cycle]),
        "regulation_cycle": regulation + exit_cycle if regulation >= 0 else -1,
        "peak_current_ma": float(record.pulses["peak"].max() * 1e3),
        "vout_max_v": float(record.high.max()),
    }


def judge(figures):
    failures = []
    if not figures["exit_vout_v"] >= EXIT_VOUT_MIN:
        failures.append(f"start-up mode ends at {figures['exit_vout_v']:.3f} V, below {EXIT_VOUT_MIN} V")
    if figures["regulation_cycle"] < 0:
        failures.append("VOUT never reaches VL after start-up mode")
    return failures


def main(arguments):
    parser = argparse.ArgumentParser(description="start-up mode from VOUT = 0, with and without a cycle limit")
    parser.add_argument("--cout", type=float, default=4.7e-6, help="output capacitor with the fix, F")
    parser.add_argument("--window", type=float, default=0.0, help="VH - VL with the fix, V")
    parser.add_argument("--cycle-limit", type=int, default=2048, help="CLK cycles after which start-up mode ends")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="converter value for every case")
    options = parser.parse_args(arguments)

    try:
        common = overrides(options.set)
        if options.window < 0:
            raise ValueError(f"window must not be negative: {options.window}")
        if options.cycle_limit < 1:
            raise ValueError(f"cycle limit must be positive: {options.cycle_limit}")
        plans = {name: Converter(**{**common, **case}) for name, case in CASES.items()}
        fixes = {}
        for name, case in CASES.items():
            fix = {**common, **case, "cout": options.cout}
            fix["vh"] = fix.get("vl", Converter.vl) + options.window
            fixes[name] = Converter(**fix)
    except (TypeError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2

    results = []
    stuck = 0
    for name, converter in plans.items():
        figures = plan_figures(converter)
        stuck += 1 - figures["mode_ends"]
        results += [(f"plan_{name}.{key}", value) for key, value in figures.items()]

    failures = []
    required = 0
    for name, converter in fixes.items():
        figures = fix_figures(converter, options.cycle_limit)
        if required >= 0:
            required = max(required, figures["half_volt_cycle"]) if figures["half_volt_cycle"] >= 0 else -1
        failures += [f"{name}: {failure}" for failure in judge(figures)]
        results += [(f"fix_{name}.{key}", value) for key, value in figures.items()]

    results += [
        ("plan.cout_uf", plans["tt_400"].cout * 1e6),
        ("plan.stuck_cases", stuck),
        ("fix.cout_uf", options.cout * 1e6),
        ("fix.window_mv", options.window * 1e3),
        ("fix.cycle_limit", options.cycle_limit),
        ("fix.required_cycles", required),
        ("fix.within_limits", int(not failures)),
    ]
    return report(results, failures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
