import math
import os
import re
import resource
import subprocess
import sys
import tempfile
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from comparator_vx import check, failures
from offset_shift import SPICEINIT, CheckFailed

ROOT = Path(__file__).resolve().parent.parent
CAPPED = "10p"
LIMIT_LSB = 0.05
TIMEOUT_SECONDS = 1800
MEASURE = "meas tran delay trig v(in) val=0.5*v(vdd)[0] rise=1 targ v(out) val=0.5*v(vdd)[0] rise=1"

Line = namedtuple("Line", "bench bias lsb input_edge first_delay margin codes full_codes")

# The LSB is each line's nominal value, since two codes can't measure it; BIAS
# is the code that the bench's own search chooses at tt. A run stops MARGIN
# after the edge that code 0's nominal delay and the LSB predict.
LINES = {
    "delay_line_dead": Line(bench="transfer_dead", bias=71, lsb=25e-12, input_edge=225e-12,
                            first_delay=2.9e-9, margin=1e-9,
                            codes=(15, 16), full_codes=tuple(range(64))),
    # half the bench's 20 ns margin: each ns of the capped run costs 100 timepoints
    "delay_line_off": Line(bench="transfer_off", bias=51, lsb=2e-9, input_edge=1.025e-9,
                           first_delay=160e-9, margin=10e-9,
                           codes=(0, 1), full_codes=(0, 1, 31, 32, 63, 64, 126, 127)),
}


def bench_parts(text):
    """The circuit of a bench up to .control, its code and BIAS bit counts, tran step and step cap."""
    sections = re.split(r"(?m)^\.control\s*$", text)
    if len(sections) != 2:
        raise CheckFailed(f"the bench has {len(sections) - 1} .control sections, not one")
    circuit, control = sections
    title, *lines = circuit.splitlines()
    body = [line for line in lines if not re.match(r"(?i)\s*\.(lib|include|end)\s", line + " ")]
    bits = {}
    for name, pin in (("code", "CODE"), ("bias", "BIAS")):
        found = sorted(int(k) for k in re.findall(rf"(?m)^e{name}(\d+) {pin}\1 0 VDD 0 0\s*$", circuit))
        if not found or found != list(range(len(found))):
            raise CheckFailed(f"the bench does not drive its {pin} bits from VDD by e{name}0, e{name}1 ..")
        bits[name] = len(found)
    caps = re.findall(r"(?m)^let cap = (\S+)\s*$", control)
    if len(caps) != 1:
        raise CheckFailed(f"the bench sets its step cap {len(caps)} times, not once")
    forms = set(re.findall(r"(?m)^\s*(tran\b.*?)\s*$", control))
    if len(forms) != 1:
        raise CheckFailed(f"the bench has {len(forms)} forms of tran, not one")
    step = re.fullmatch(r"tran (\S+) \$&stop 0 \$&cap", forms.pop())
    if step is None:
        raise CheckFailed("the bench's tran is not 'tran STEP $&stop 0 $&cap'")
    return title, body, bits["code"], bits["bias"], step.group(1), caps[0]


def alters(source, value, bits):
    if not 0 <= value < 2 ** bits:
        raise CheckFailed(f"{value} does not fit the {bits} bits of {source}")
    return [f"alter {source}{k} gain = {(value >> k) & 1}" for k in range(bits)]


def deck(cell, codes, capped):
    """A short deck of the line's bench on its extracted netlist at tt, one run for each code."""
    line = LINES[cell]
    text = (ROOT / "benches" / f"{line.bench}.sp").read_text()
    title, body, code_bits, bias_bits, step, cap = bench_parts(text)
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"

    # one run for each code
    control = [".control", "set num_threads=1", *alters("ebias", line.bias, bias_bits)]
    for code in codes:
        stop_ps = 1e12 * (line.input_edge + line.first_delay + code * line.lsb + line.margin)
        tran = f"tran {CAPPED} {stop_ps:.0f}p 0 {CAPPED}" if capped else f"tran {step} {stop_ps:.0f}p 0 {cap}"
        control += [
            *alters("ecode", code, code_bits),
            tran,
            "let delay = 0",
            MEASURE,
            "let delay_ps = 1e12*delay",
            "let points = length(time)",
            f"echo transfer_step {code} $&delay_ps $&points",
        ]
    control.append(".endc")
    form = f"tran {CAPPED} STOP 0 {CAPPED}" if capped else f"tran {step} STOP 0 {cap}"
    return "\n".join([title, f".lib {models} tt", f".include {extracted}", *body, *control, ".end", ""]), form


def read_runs(log, codes):
    """The delay in ps and the timepoints of every code that a deck ran."""
    found = {}
    for text in log.splitlines():
        if not text.startswith("transfer_step"):
            continue
        fields = text.split()
        try:
            if len(fields) != 4:
                raise ValueError
            code, delay, points = int(fields[1]), float(fields[2]), int(fields[3])
        except ValueError:
            raise CheckFailed(f"garbled line {text!r}") from None
        if code in found:
            raise CheckFailed(f"code {code} is printed twice")
        if not (math.isfinite(delay) and delay > 0):
            raise CheckFailed(f"the output of code {code} did not switch within its run")
        found[code] = (delay, points)
    if not found:
        raise CheckFailed("the run printed no delay")
    if sorted(found) != sorted(codes):
        raise CheckFailed(f"the run printed codes {sorted(found)}, not {sorted(codes)}")
    return found


def step_moves(bench, capped, lsb_ps):
    """For each code c whose c+1 was run too, the bench run's step d(c+1)-d(c)
    less the capped run's, in LSB."""
    if sorted(bench) != sorted(capped):
        raise CheckFailed(f"the runs hold codes {sorted(bench)} and {sorted(capped)}")
    moves = {code: ((bench[code + 1] - bench[code]) - (capped[code + 1] - capped[code])) / lsb_ps
             for code in sorted(bench) if code + 1 in bench}
    if not moves:
        raise CheckFailed(f"no two of codes {sorted(bench)} are adjacent")
    return moves


def worst(moves):
    code = max(moves, key=lambda code: abs(moves[code]))
    return code, moves[code]


def self_test():
    """The reading and the comparison on made-up runs whose answers the cases give."""
    # step differences
    lsb_ps = 25.0
    line = {0: 100.0, 1: 125.0, 2: 150.0, 3: 175.0}
    cases = [
        ("same runs", line, line, 0.0, 0),
        ("offset alone", line, {code: delay + 7.0 for code, delay in line.items()}, 0.0, 0),
        ("just past the limit", line, {0: 100.0, 1: 125.0, 2: 148.725, 3: 173.725}, 0.051, 1),
        ("just inside the limit", line, {0: 100.0, 1: 125.0, 2: 148.775, 3: 173.775}, 0.049, 1),
        ("larger move first", line, {0: 100.0, 1: 124.25, 2: 149.25, 3: 173.75}, 0.03, 0),
        ("larger move last", line, {0: 100.0, 1: 124.5, 2: 149.5, 3: 173.75}, 0.03, 2),
        ("larger move negative", line, {0: 100.0, 1: 124.5, 2: 150.25, 3: 175.25}, -0.03, 1),
        ("gap between pairs", {0: 100.0, 1: 125.0, 31: 875.0, 32: 900.0},
         {0: 100.0, 1: 125.25, 31: 870.0, 32: 895.5}, -0.02, 31),
    ]
    for name, bench, capped, expected, code in cases:
        try:
            found, move = worst(step_moves(bench, capped, lsb_ps))
            passed = abs(move - expected) < 1e-9 and (expected == 0 or found == code)
            passed = passed and (abs(move) <= LIMIT_LSB) == (abs(expected) <= LIMIT_LSB)
            verdict = "within" if abs(move) <= LIMIT_LSB else "past"
            check(f"comparison, {name}", passed,
                  f"{move:+.4f} LSB at codes {found} to {found + 1}, {verdict} the limit, "
                  f"expected {expected:+} at {code}")
        except CheckFailed as error:
            check(f"comparison, {name}", False, str(error))

    for name, bench, capped in [
        ("no adjacent codes", {0: 100.0, 2: 150.0}, {0: 100.0, 2: 150.0}),
        ("runs of other codes", {0: 100.0, 1: 125.0}, {1: 125.0, 2: 150.0}),
    ]:
        try:
            step_moves(bench, capped, lsb_ps)
            check(f"comparison, {name}", False, "was compared")
        except CheckFailed as error:
            check(f"comparison, {name}", True, f"refused: {error}")

    # printed delays
    good = "transfer_step 15 3286.78 227\ntransfer_step 16 3311.95 229\n"
    try:
        runs = read_runs("Circuit: delay_line_dead\n" + good + "Note: done\n", (15, 16))
        check("reading, two codes", runs == {15: (3286.78, 227), 16: (3311.95, 229)}, str(runs))
    except CheckFailed as error:
        check("reading, two codes", False, str(error))
    for name, log in [
        ("printed nothing", ""),
        ("no delay lines", "Circuit: delay_line_dead\nNote: done\n"),
        ("garbled delay", "transfer_step 15 32B6.78 227\ntransfer_step 16 3311.95 229\n"),
        ("missing field", "transfer_step 15 3286.78\ntransfer_step 16 3311.95 229\n"),
        ("missing code", "transfer_step 15 3286.78 227\n"),
        ("code printed twice", good + "transfer_step 16 3311.95 229\n"),
        ("code not asked for", good + "transfer_step 17 3337.01 231\n"),
        ("output never switched", "transfer_step 15 0 227\ntransfer_step 16 3311.95 229\n"),
        ("failed measure", "transfer_step 15 -1E+12 227\ntransfer_step 16 3311.95 229\n"),
    ]:
        try:
            read_runs(log, (15, 16))
            check(f"reading, {name}", False, "was read")
        except CheckFailed as error:
            check(f"reading, {name}", True, f"refused: {error}")

    # benches
    for cell, line in LINES.items():
        try:
            _, _, code_bits, bias_bits, step, cap = bench_parts((ROOT / "benches" / f"{line.bench}.sp").read_text())
            check(f"bench, {line.bench} as it stands", 2 ** code_bits > max(line.full_codes),
                  f"{code_bits} code bits, {bias_bits} BIAS bits, tran {step} STOP 0 {cap}")
        except (CheckFailed, OSError) as error:
            check(f"bench, {line.bench} as it stands", False, str(error))
    text = (ROOT / "benches" / "transfer_off.sp").read_text()
    for name, bench, reason in [
        ("no step cap", re.sub(r"let cap = (\S+)", r"let limit = \1", text), "step cap"),
        ("two step caps", re.sub(r"(let cap = \S+)", r"\1\nlet cap = 1n", text, count=1), "step cap"),
        ("two tran forms", text.replace("tran 1n $&stop 0 $&cap", "tran 1n $&stop 0 $&cap\ntran 2n $&stop", 1),
         "forms of tran"),
        ("no .control", text.replace(".control", "*"), ".control"),
        ("a code bit from a fixed source", text.replace("ecode3 CODE3 0 VDD 0 0", "vcode3 CODE3 0 0"), "CODE bits"),
    ]:
        if bench == text:
            check(f"bench, {name}", False, "the case left the bench as it stands")
            continue
        try:
            bench_parts(bench)
            check(f"bench, {name}", False, "was read")
        except CheckFailed as error:
            check(f"bench, {name}", reason in str(error), f"refused: {error}")


def run_deck(folder, label, text):
    (folder / f"{label}.sp").write_text(text)
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", f"{label}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise CheckFailed(f"the {label} run took over {TIMEOUT_SECONDS} s") from None
    seconds = time.monotonic() - start
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise CheckFailed(f"ngspice exited with {done.returncode} on the {label} run")
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if errors:
        raise CheckFailed(f"ngspice reported an error on the {label} run: {errors[0].strip()}")
    return log, seconds


def measure(cell, codes):
    """The bench and capped runs of a line side by side, their delays, timepoints and times."""
    decks = {label: deck(cell, codes, capped) for label, capped in (("bench", False), ("capped", True))}
    with tempfile.TemporaryDirectory(prefix="transfer_step.") as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text(SPICEINIT)

        # only this part's two runs are reaped between the two readings
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {label: pool.submit(run_deck, folder, label, text) for label, (text, _) in decks.items()}
            done = {label: future.result() for label, future in futures.items()}
        wall = time.monotonic() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)

    core_seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    runs = {label: read_runs(log, codes) for label, (log, _) in done.items()}
    return {label: {"form": decks[label][1], "runs": runs[label], "seconds": done[label][1]} for label in runs}, \
        wall, core_seconds


def report(cell, codes, full):
    line = LINES[cell]
    lsb_ps = 1e12 * line.lsb
    parts, wall, core_seconds = measure(cell, codes)
    delays = {label: {code: delay for code, (delay, _) in part["runs"].items()} for label, part in parts.items()}
    moves = step_moves(delays["bench"], delays["capped"], lsb_ps)
    code, move = worst(moves)
    check(f"{cell} step control", abs(move) <= LIMIT_LSB,
          f"the bench run's step less the step capped at {CAPPED}, worst {move:+.4f} LSB at codes "
          f"{code} to {code + 1} of {len(moves)} pair{'s' if len(moves) > 1 else ''}, nominal LSB {lsb_ps:g} ps, BIAS {line.bias}, tt, "
          f"limit {LIMIT_LSB} LSB")

    # information
    first, last = min(codes), max(codes)
    if last - first > 1:
        span = ((delays["bench"][last] - delays["bench"][first])
                - (delays["capped"][last] - delays["capped"][first])) / lsb_ps
        print(f"     {cell} codes {first} to {last}: the two runs differ by {span:+.4f} LSB")
    if full:
        print(f"     {cell} pairs: " + ", ".join(f"{pair} {value:+.3f}" for pair, value in moves.items()))
    for label, part in parts.items():
        points = [part["runs"][code][1] for code in sorted(part["runs"])]
        listed = f"at most {max(points)} a code" if full else ", ".join(str(count) for count in points)
        print(f"     {cell} {label} run: {part['form']}, {len(points)} codes, "
              f"{sum(points)} timepoints ({listed}), {part['seconds']:.1f} s")
    print(f"     {cell}: {wall:.1f} s wall, {core_seconds:.1f} core-seconds")


def main():
    full = sys.argv[1:] == ["--full"]
    if sys.argv[1:] and not full:
        print(f"usage: {sys.argv[0]} [--full]")
        return 2
    self_test()
    if "PDK_ROOT" not in os.environ:
        check("step control", False, "PDK_ROOT is not set")
        return 1

    # extracted lines
    try:
        done = subprocess.run(["signoff", "extract", "-j", "2", "signoff/buck.toml", *LINES],
                              cwd=ROOT, capture_output=True, text=True)
        missing = [cell for cell in LINES if not (ROOT / "build" / "extracted" / f"{cell}.spice").is_file()]
        if done.returncode != 0 or missing:
            raise CheckFailed(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-300:]}")
    except (CheckFailed, OSError) as error:
        check("step control", False, str(error))
        return 1

    for cell, line in LINES.items():
        try:
            report(cell, line.full_codes if full else line.codes, full)
        except (CheckFailed, OSError) as error:
            check(f"{cell} step control", False, str(error))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
