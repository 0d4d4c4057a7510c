import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from offset_shift import BENCHES, SPICEINIT, CheckFailed, paths, simulate

failures = []


def expect_no_figure(folder, bench, name, series_volts, text, message):
    name = f"{bench}_{name}"
    try:
        value = simulate(folder, bench, name, series_volts, text)
    except CheckFailed:
        log = (folder / f"{name}.log").read_text()
        passed = message in log
        detail = "" if passed else f" (the log lacks '{message}')"
    else:
        passed = False
        detail = f" (it printed {value} mV)"
    print(f"{'ok  ' if passed else 'FAIL'} {name}: no figure{detail}")
    if not passed:
        failures.append(name)


if "PDK_ROOT" not in os.environ:
    print("FAIL offset bench: PDK_ROOT is not set")
    sys.exit(1)

for bench in BENCHES:
    try:
        deck, schematic = paths(bench)
    except CheckFailed as error:
        print(f"FAIL {bench}: {error}")
        failures.append(bench)
        continue
    text = deck.read_text()
    windows = ("let first_window = 20n", "let last_window = 45n")
    missing = [line for line in windows if text.count(line) != 1]
    if missing:
        print(f"FAIL {bench}: the bench does not set '{missing[0]}' once")
        failures.append(bench)
        continue
    short = text
    for line in windows:
        short = short.replace(line, line.rsplit("=", 1)[0] + "= 0.5n")
    rerun = text.replace(windows[0], "let first_window = 0.5n")

    with tempfile.TemporaryDirectory(prefix="offset_bench.") as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text(SPICEINIT)

        # both windows end before the latches settle
        expect_no_figure(folder, bench, "short_window", 0, short, "did not resolve within the window")

        # every trial unsettled in the first window must settle in the second, with the same threshold
        try:
            plain = simulate(folder, bench, f"{bench}_plain", 0, text)
            second = simulate(folder, bench, f"{bench}_rerun", 0, rerun)
            passed = second == plain
            detail = f"{second} mV from the second window, {plain} mV from the first"
        except CheckFailed as error:
            passed, detail = False, str(error)
        print(f"{'ok  ' if passed else 'FAIL'} {bench}_rerun: {detail}")
        if not passed:
            failures.append(f"{bench}_rerun")

        # thresholds beyond the search range, in both directions
        expect_no_figure(folder, bench, "beyond_low", 0.1, text, "the threshold lies outside")
        expect_no_figure(folder, bench, "beyond_high", -0.1, text, "the threshold lies outside")

sys.exit(1 if failures else 0)
