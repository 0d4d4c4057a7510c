import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from comparator_vx import check, failures
from offset_shift import SPICEINIT, CheckFailed

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "transfer_dead.sp"
EXTRACTED = ROOT / "build" / "extracted" / "delay_line_dead.spice"
CAP = "10p"
LIMIT_LSB = 0.05


def delays(log):
    """The delay of every code and the BIAS code from a transfer_dead log."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("transfer "):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise CheckFailed(f"garbled line {line!r}")
        try:
            code, value = int(fields[1]), float(fields[2])
        except ValueError:
            raise CheckFailed(f"garbled line {line!r}") from None
        if code in found:
            raise CheckFailed(f"code {code} is printed twice")
        found[code] = value
    if not found or sorted(found) != list(range(len(found))):
        raise CheckFailed(f"the codes printed are {sorted(found)[:4]}.., not 0 to N-1")
    bias = re.findall(r"(?m)^bias_code\s*=\s*(\S+)\s*$", log)
    if len(bias) != 1:
        raise CheckFailed(f"expected one bias_code line, found {len(bias)}")
    return [found[code] for code in range(len(found))], float(bias[0])


def largest_move(bench, capped):
    """The largest difference of any code's delay from code 0 between two runs,
    in LSB of the capped run, and the code where it lies."""
    if len(bench) != len(capped) or len(capped) < 2:
        raise CheckFailed(f"the runs hold {len(bench)} and {len(capped)} codes")
    lsb = (capped[-1] - capped[0]) / (len(capped) - 1)
    if lsb <= 0:
        raise CheckFailed("the capped run's delay does not rise from the first code to the last")
    moves = [abs((b - bench[0]) - (c - capped[0])) / lsb for b, c in zip(bench, capped)]
    worst = max(range(len(moves)), key=lambda code: moves[code])
    return moves[worst], worst


def self_test():
    """The comparison on short made-up lines whose answers the cases give."""
    line = [100.0, 110.0, 120.0, 130.0]
    cases = [
        ("same line", line, line, 0.0, 0),
        ("just past the limit", line, [100.0, 110.0, 120.51, 130.0], 0.051, 2),
        ("just inside the limit", line, [100.0, 110.0, 120.49, 130.0], 0.049, 2),
        ("larger move first", line, [100.0, 110.3, 120.2, 130.0], 0.03, 1),
        ("larger move second", line, [100.0, 110.2, 120.3, 130.0], 0.03, 2),
        ("offset alone", line, [105.0, 115.0, 125.0, 135.0], 0.0, 0),
    ]
    for name, bench, capped, expected, code in cases:
        try:
            move, worst = largest_move(bench, capped)
            passed = abs(move - expected) < 1e-9 and (expected == 0 or worst == code)
            passed = passed and (move <= LIMIT_LSB) == (expected <= LIMIT_LSB)
            verdict = "within" if move <= LIMIT_LSB else "past"
            check(f"comparison, {name}", passed,
                  f"{move:.4f} LSB at code {worst}, {verdict} the limit, expected {expected} at {code}")
        except CheckFailed as error:
            check(f"comparison, {name}", False, str(error))
    for name, log in [
        ("no delay lines", "bias_code = 20\n"),
        ("garbled delay", "transfer 0 100\ntransfer 1 1o0\nbias_code = 20\n"),
        ("missing code", "transfer 0 100\ntransfer 2 120\nbias_code = 20\n"),
        ("no bias code", "transfer 0 100\ntransfer 1 110\n"),
    ]:
        try:
            delays(log)
            check(f"reading, {name}", False, "was read")
        except CheckFailed as error:
            check(f"reading, {name}", True, f"refused: {error}")
    try:
        largest_move([100.0, 110.0], [100.0, 100.0])
        check("comparison, flat capped run", False, "was compared")
    except CheckFailed as error:
        check("comparison, flat capped run", True, f"refused: {error}")


def deck(cap=None):
    """The bench on the extracted line at tt, with its step cap set to CAP."""
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    text = BENCH.read_text()
    if cap is not None:
        found = re.findall(r"(?m)^let cap = (\S+)$", text)
        if len(found) != 1:
            raise CheckFailed(f"the bench sets its step cap {len(found)} times, not once")
        text = text.replace(f"let cap = {found[0]}", f"let cap = {cap}")
    title, *lines = text.splitlines()
    body = [line for line in lines if not re.match(r"(?i)\s*\.(lib|include|end)\s", line + " ")]
    return "\n".join([title, f".lib {models} tt", f".include {EXTRACTED}", *body, ".end", ""])


def compare():
    done = subprocess.run(["signoff", "extract", "signoff/buck.toml", "delay_line_dead"],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not EXTRACTED.is_file():
        raise CheckFailed(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-300:]}")
    if "PDK_ROOT" not in os.environ:
        raise CheckFailed("PDK_ROOT is not set")
    bench_cap = re.findall(r"(?m)^let cap = (\S+)$", BENCH.read_text())
    with tempfile.TemporaryDirectory(prefix="transfer_step.") as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text(SPICEINIT)
        runs = {}
        for label, cap in (("bench", None), ("capped", CAP)):
            (folder / f"{label}.sp").write_text(deck(cap))
            runs[label] = subprocess.Popen(["ngspice", "-b", f"{label}.sp"], cwd=folder,
                                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        logs = {}
        for label, process in runs.items():
            output, _ = process.communicate()
            if process.returncode != 0:
                raise CheckFailed(f"ngspice exited with {process.returncode} on the {label} run")
            errors = [line for line in output.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
            if errors:
                raise CheckFailed(f"ngspice reported an error on the {label} run: {errors[0].strip()}")
            logs[label] = output
    bench, bench_bias = delays(logs["bench"])
    capped, capped_bias = delays(logs["capped"])
    if bench_bias != capped_bias:
        raise CheckFailed(f"the searches chose BIAS {bench_bias:.0f} and {capped_bias:.0f}, so the runs can't be compared")
    move, worst = largest_move(bench, capped)
    return move, worst, bench_cap, bench_bias


def main():
    self_test()
    try:
        move, worst, bench_cap, bias = compare()
        check("step control", move <= LIMIT_LSB,
              f"the bench (cap {bench_cap[0]}) and a run capped at {CAP} differ by at most {move:.4f} LSB "
              f"(code {worst}), BIAS {bias:.0f}, tt, limit {LIMIT_LSB} LSB")
    except (CheckFailed, OSError) as error:
        check("step control", False, str(error))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
