import concurrent.futures
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = "signoff/crossings.toml"
BENCH_FILE = "signoff/buck.toml"
REPORT = "doc/crossings.rst"
OUTPUT = "build/crossings"
GUARD_SECONDS = 1800
STOP_SECONDS = 30

BENCHES = ("offset_vout", "offset_vx", "timing_vout", "timing_vx", "sampling_vx", "transfer_dead", "wake_dead",
           "unstarved_dead", "transfer_off", "count_bias", "ton", "lock")

# the longest runs start first, so that the short ones fill the cores at the end
LONGEST = ("lock", "transfer_dead", "offset_vx", "offset_vout", "transfer_off")

# figures shown in the table, in this order
SHOWN = {
    "offset_vout": ("offset_mv",),
    "offset_vx": ("offset_mv",),
    "timing_vout": ("clock_to_q_1mv_ps", "latch_1mv_ps", "clock_to_q_10mv_ps"),
    "timing_vx": ("clock_to_q_1mv_ps", "latch_1mv_ps", "clock_to_q_10mv_ps"),
    "sampling_vx": ("sampling_ps", "sampling_9uh_ps", "sampling_11uh_ps"),
    "transfer_dead": ("bias_code", "lsb_ps", "dnl_max_lsb", "dnl_min_lsb", "monotonic"),
    "wake_dead": ("wake_ns", "enabled_current_ua", "disabled_current_na"),
    "unstarved_dead": ("unstarved_unit_ps",),
    "transfer_off": ("bias_code", "bias_step_pct", "lsb_ps", "range_ps", "dnl_max_lsb", "dnl_min_lsb", "monotonic"),
    "count_bias": ("count_errors", "timepoints"),
    "ton": ("ton_code", "ton_ns", "ton_step_pct"),
    "lock": ("lock_code", "lock_error_pct", "lock_changes", "lock_cycles", "timepoints"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"(?P<low>{NUMBER})(?:\.\.(?P<high>{NUMBER})(?:\(sigma {NUMBER}\))?)?|none|nan")
ITEM = re.compile(r"(?P<name>\w+)=(?P<value>.+)")
LABEL = re.compile(r"(?P<bench>\S+) (?P<corner>[^\s:]+?)(?P<at>(?: \w+=[^\s:]+)*)(?P<mismatch> mismatch)?: (?P<body>.*)")
CONDITIONS = re.compile(r"\S+ \w+=")
ROW = re.compile(r"row (?P<row>\w[\w.+-]*), (?P<status>[a-z ]+?): (?P<text>.*)")
ROW_VALUE = re.compile(rf"(?P<value>{NUMBER})(?: (?P<unit>[^\s(]+))? \([^)]*\) at (?P<where>[^;]*)")
STATISTIC = re.compile(r", (\S+) of \d+ samples")
MORE = re.compile(r" and \d+ more$")
LOG_TAIL = re.compile(r"; see \S+$")

# a figure held by several rows shows the worst verdict
RANKS = ("missed", "met", "measured")


@dataclass(frozen=True)
class Verdict:
    row: str
    status: str
    text: str
    figure: str
    value: float
    unit: str
    statistic: str

    @property
    def rank(self):
        return (RANKS.index(self.status), self.row)


@dataclass
class Result:
    bench: str
    crossing: str
    figures: dict = field(default_factory=dict)
    verdicts: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def missed(self):
        return sorted((verdict for verdict in self.verdicts if verdict.status == "missed"), key=lambda one: one.row)

    def verdict(self, figure):
        held = [verdict for verdict in self.verdicts if verdict.figure == figure]
        return min(held, key=lambda verdict: verdict.rank) if held else None


# configuration
def configuration(path):
    path = Path(path)
    with open(path, "rb") as stream:
        settings = tomllib.load(stream)
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        other = configuration(ROOT / name)
        for key in ("bench", "spec", "corner"):
            settings[key] = other.get(key, []) + settings.get(key, [])
    return settings


def benches_of(settings):
    return [entry["name"] for entry in settings.get("bench", [])]


def row_figures(settings):
    return {entry["name"]: entry.get("figure", "") for entry in settings.get("spec", [])}


def crossings_of(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream).get("corner", [])


def plan(benches, configured, crossings):
    runs, absent = [], []
    for bench in benches:
        for crossing in crossings:
            if bench in configured:
                runs.append((bench, crossing))
            else:
                absent.append(Result(bench, crossing, failures=[f"not in {BENCH_FILE}"]))
    runs.sort(key=lambda run: LONGEST.index(run[0]) if run[0] in LONGEST else len(LONGEST))
    return runs, absent


# one run
def run(bench, crossing, guard=GUARD_SECONDS, command=None, out=None):
    out = out or f"{OUTPUT}/{bench}-{crossing}"
    command = command or ["signoff", "sim", CONFIGURATION, bench, "--corner", crossing, "-j", "1", "--out", out]
    start = time.monotonic()
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        return bench, crossing, f"signoff did not start: {error}", None, False, 0.0

    # signoff runs every tool in a process group of its own and stops those groups on SIGTERM,
    # so the guard sends SIGTERM first and kills signoff itself only if it does not end.
    timed_out = False
    try:
        text, _ = process.communicate(timeout=guard)
    except subprocess.TimeoutExpired:
        timed_out = True
        process.terminate()
        try:
            text, _ = process.communicate(timeout=STOP_SECONDS)
        except subprocess.TimeoutExpired:
            process.kill()
            text, _ = process.communicate()
    except BaseException:
        process.terminate()
        raise
    seconds = time.monotonic() - start

    log = ROOT / f"{out}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    return bench, crossing, text, process.returncode, timed_out, seconds


# reading a run
def read_row(bench, line, rows):
    match = ROW.fullmatch(line)
    said = ROW_VALUE.match(match["text"])
    if said and CONDITIONS.match(said["where"]):
        return None
    if match["status"] not in RANKS:
        return f"row {match['row']} {match['status']}: {match['text']}"
    if not said:
        return f"unreadable line '{line}'"
    figure = rows.get(match["row"], "")
    statistic = STATISTIC.search(said["where"])
    return Verdict(match["row"], match["status"], match["text"], figure.removeprefix(f"{bench}."),
                   float(said["value"]), said["unit"] or "", statistic[1] if statistic else "")


def figure_items(line):
    items = [ITEM.fullmatch(item) for item in MORE.sub("", line).split(", ")]
    if not all(items) or not all(VALUE.fullmatch(item["value"]) for item in items):
        return None
    return [(item["name"], item["value"]) for item in items]


def read(bench, crossing, text, status, rows=None, timed_out=False, guard=GUARD_SECONDS):
    result = Result(bench, crossing)
    failures = result.failures
    if status is None and not timed_out:
        failures.append(text.strip() or "signoff did not run")
        return result
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    printed = {}
    own_missed = False

    for line in lines:
        if line.startswith("Not a sign-off."):
            continue
        if line.startswith("SIGNOFF ERROR: "):
            failures.append(line.removeprefix("SIGNOFF ERROR: "))
            continue
        if ROW.fullmatch(line):
            found = read_row(bench, line, rows or {})
            if found is None:
                own_missed = own_missed or ROW.fullmatch(line)["status"] == "missed"
                continue
            if isinstance(found, Verdict):
                result.verdicts.append(found)
            else:
                failures.append(found)
            continue
        match = LABEL.fullmatch(line)
        if not match or match["bench"] != bench or match["corner"] != crossing:
            failures.append(f"unreadable line '{line}'")
            continue

        # A row with conditions of its own, such as a cold row, runs once more at every
        # crossing under those conditions. Those lines are left out of the crossing's figures.
        if match["at"]:
            continue
        if not ITEM.match(match["body"]):
            failures.append(match["body"])
            continue
        found = figure_items(match["body"])
        if found is None:
            failures.append(f"unreadable line '{line}'")
            continue
        for name, value in found:
            printed.setdefault(name, set()).add(value)

    # a figure printed twice must agree with itself
    for name, values in printed.items():
        if len(values) > 1:
            failures.append(f"{name} printed as {listed(sorted(values))}")
        else:
            result.figures[name] = values.pop()

    if timed_out:
        failures.append(f"no result within {guard / 60:g} minutes")
    elif not lines:
        failures.append("signoff printed nothing")
    elif not printed and not result.verdicts and not failures:
        failures.append(f"no line of figures for {bench} at {crossing}")

    if not failures:
        for name in SHOWN.get(bench, ()):
            value = result.figures.get(name)
            if result.verdict(name):
                continue
            if value is None or value in ("none", "nan"):
                failures.append(f"no value of {name}")

    # signoff exits 1 for a missed row as well, which is no failure
    if status != 0 and not failures and not (status == 1 and (result.missed or own_missed)):
        failures.append(f"signoff exited with status {status}")
    return result


# report
def escaped(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def figure_text(name, value):
    match = VALUE.fullmatch(value)
    if match and match["high"]:
        return f"``{name}`` {match['low']} to {match['high']}"
    return f"``{name}`` {value}"


def verdict_text(name, verdict):
    words = [f"``{name}``", f"{verdict.value:.5g}", verdict.unit, verdict.statistic]
    return " ".join(word for word in words if word) + f", {verdict.status}"


def cell(result):
    lines = [f"failed: {escaped(LOG_TAIL.sub('', failure))}" for failure in result.failures]
    shown = SHOWN.get(result.bench, ())
    for name in shown:
        held = result.verdict(name)
        if held:
            lines.append(verdict_text(name, held))
        elif result.figures.get(name, "none") not in ("none", "nan"):
            lines.append(figure_text(name, result.figures[name]))
    for verdict in sorted(result.verdicts, key=lambda one: one.row):
        if verdict.figure not in shown:
            lines.append(f"row ``{verdict.row}`` {verdict.status}")
    return lines or ["no figure shown"]


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + f" and {names[-1]}"


def table(widths, header, body):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *body]:
        for column, entry in enumerate(row):
            entry = entry if isinstance(entry, list) else [entry]
            mark = "   * - " if column == 0 else "     - "
            if len(entry) == 1:
                lines.append(mark + entry[0])
            else:
                lines.append(mark + "| " + entry[0])
                lines += ["       | " + line for line in entry[1:]]
    return lines


def report(results, benches, crossings, revision, runs, seconds, workers):
    names = [crossing["name"] for crossing in crossings]
    found = {(result.bench, result.crossing): result for result in results}
    lines = ["Crossings", "=========", ""]
    lines.append(f"This document is generated by ``study/crossings.py``, which ``make crossings`` runs, and each run "
                 f"writes it anew. It ran on revision ``{revision}``. Each bench ran on the extracted cells with "
                 f"``signoff sim {CONFIGURATION}`` on one core, {runs} runs in {seconds / 60:.1f} minutes on "
                 f"{workers} workers, at the crossings below.")
    lines.append("")
    body = []
    for crossing in crossings:
        res, cap = crossing.get("res", "nominal"), crossing.get("cap", "nominal")
        body.append([crossing["name"], crossing["process"], f"{crossing['vdd']:g}", f"{crossing['temp']:g}",
                     res if res == cap else f"R {res}, C {cap}"])
    lines += table((24, 19, 19, 19, 19), ["Crossing", "Process", "VDD (V)", "Temperature (°C)", "R and C"], body)

    lines += ["", "Figures", "-------", ""]
    lines.append("Each cell holds the figures that the bench printed at the crossing. Where a row of the "
                 "specification holds a figure, the cell gives the row's figure and signoff's verdict on it, "
                 "which for the offsets is the 3-sigma figure of the mismatch samples. Rows with a temperature "
                 "of their own, the cold rows, also run at every crossing at that temperature, and those runs are "
                 "left out of this table.")
    lines.append("")
    body = []
    for bench in benches:
        body.append([f"``{bench}``"] + [cell(found[bench, name]) if (bench, name) in found else "failed: no result"
                                        for name in names])
    lines += table((20,) * (len(names) + 1), ["Bench", *names], body)

    lines += ["", "Failures and missed rows", "------------------------", ""]
    lines.append(f"Each run's output is in ``{OUTPUT}/BENCH-CROSSING.log``, and its decks and ngspice logs are in "
                 f"the folder of that name.")
    lines.append("")
    failed, missed = {}, []
    for bench in benches:
        for name in names:
            result = found.get((bench, name), Result(bench, name, failures=["no result"]))
            for reason in result.failures:
                failed.setdefault((bench, reason), []).append(name)
            missed += [f"``{bench}`` at {name}, row ``{verdict.row}`` missed: {escaped(verdict.text)}."
                       for verdict in result.missed]
    sentences = [f"``{bench}`` failed at {listed(where)}: {escaped(reason)}." for (bench, reason), where in
                 failed.items()]
    if sentences or missed:
        lines += [f"- {sentence}" for sentence in sentences + missed]
    else:
        lines.append("Every bench printed its figures at every crossing, and signoff reported no row missed.")
    return "\n".join(lines) + "\n"


def failures_in(results):
    return any(result.failures for result in results)


# main
def workers():
    text = os.environ.get("CROSSINGS_JOBS", "")
    if not text:
        return os.cpu_count() or 1
    if not text.isdigit() or int(text) < 1:
        raise SystemExit(f"crossings: CROSSINGS_JOBS must be a positive whole number, not {text!r}")
    return int(text)


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def summary(result, seconds=None):
    if result.failures:
        state = "failed: " + result.failures[0]
    elif result.missed:
        state = "missed " + ", ".join(verdict.row for verdict in result.missed)
    else:
        state = "done"
    took = "" if seconds is None else f"{seconds:.0f} s, "
    return f"{result.bench} {result.crossing}: {took}{state}"


def main():
    count = workers()
    settings = configuration(ROOT / BENCH_FILE)
    rows = row_figures(settings)
    crossings = crossings_of(ROOT / CONFIGURATION)
    names = [crossing["name"] for crossing in crossings]
    described = revision()
    runs, results = plan(BENCHES, set(benches_of(settings)), names)
    for result in results:
        print(summary(result))

    # each run extracts its cells into its own --out folder, so runs side by side share no file
    start = time.monotonic()
    pool = concurrent.futures.ProcessPoolExecutor(max_workers=count)
    try:
        pending = [pool.submit(run, bench, crossing) for bench, crossing in runs]
        for future in concurrent.futures.as_completed(pending):
            bench, crossing, text, status, timed_out, seconds = future.result()
            result = read(bench, crossing, text, status, rows, timed_out)
            print(summary(result, seconds), flush=True)
            results.append(result)
    finally:
        pool.shutdown(cancel_futures=True)
    seconds = time.monotonic() - start

    (ROOT / REPORT).write_text(report(results, BENCHES, crossings, described, len(runs), seconds, count))
    failed = sum(bool(result.failures) for result in results)
    print(f"crossings: {len(runs)} runs in {seconds:.0f} s on {count} workers, {failed} failed; see {REPORT}")
    return 1 if failures_in(results) else 0


if __name__ == "__main__":
    sys.exit(main())
