import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "study"))

import crossings
from crossings import Result, cell, failures_in, read, report
from study_checks import check, finish

SETTINGS = crossings.configuration(CASES / "buck.toml")
ROWS = crossings.row_figures(SETTINGS) | {"offset_vout": "offset_vout.offset_mv",
                                          "dnl_max_dead": "transfer_dead.dnl_max_lsb",
                                          "dnl_min_dead": "transfer_dead.dnl_min_lsb",
                                          "monotonic_dead": "transfer_dead.monotonic"}
CROSSINGS = [{"name": "slow_cold", "process": "ss", "vdd": 1.35, "temp": -40, "res": "high", "cap": "high"},
             {"name": "fast_hot", "process": "ff", "vdd": 1.35, "temp": 85, "res": "low", "cap": "low"}]


def case(bench, name, status=0, crossing="slow_cold"):
    return read(bench, crossing, (CASES / f"{name}.txt").read_text(), status, ROWS)


def failed(result, words):
    return any(words in failure for failure in result.failures)


def text(result):
    return "\n".join(cell(result))


# good figures
result = case("timing_vx", "good")
check("good figures line has no failure", not result.failures, result.failures)
check("good figures line keeps clock_to_q_1mv_ps", result.figures.get("clock_to_q_1mv_ps") == "7974.3")
check("good figures line shows the key figures in order",
      cell(result) == ["``clock_to_q_1mv_ps`` 7974.3", "``latch_1mv_ps`` 7512.8", "``clock_to_q_10mv_ps`` 4689.6"],
      text(result))

# mismatch with a met row
result = case("offset_vx", "offset_met")
check("met offset row has no failure", not result.failures, result.failures)
check("met offset row shows signoff's figure", "``offset_mv`` -6.9111 mV 3sigma, met" in text(result), text(result))

# a row with its own temperature, run again at the crossing, is left out
result = case("offset_vx", "own_conditions", status=1, crossing="fast_hot")
check("own-temperature lines are no failure", not result.failures, result.failures)
check("own-temperature row is not shown", "6.1 mV 3sigma, met" in text(result) and "26.0" not in text(result),
      text(result))
check("own-temperature miss leaves the missed rows alone", not result.missed, result.missed)

# mismatch with a missed row
result = case("offset_vout", "offset_missed", status=1)
check("missed offset row is no failure", not result.failures, result.failures)
check("missed offset row is shown missed", "``offset_mv`` 21.36 mV 3sigma, missed" in text(result), text(result))
check("missed offset row leaves the exit status alone", not failures_in([result]))
check("missed offset row is listed",
      "row ``offset_vout`` missed: 21.36012 mV" in report([result], ["offset_vout"], CROSSINGS, "x", 1, 60, 1))

# rows of the transfer
result = case("transfer_dead", "transfer_rows", status=1)
check("transfer rows have no failure", not result.failures, result.failures)
check("transfer rows mark the missed figure", "``dnl_max_lsb`` 0.6647 LSB, missed" in text(result), text(result))
check("transfer rows mark the met figure", "``dnl_min_lsb`` -0.334 LSB, met" in text(result), text(result))
check("transfer rows show the bias code", "``bias_code`` 60" in text(result), text(result))

# failures
result = case("sampling_vx", "no_value")
check("no value is a failure", failed(result, "no line 'name = number' was printed"), result.failures)
check("no value fails the exit status", failures_in([result]))
check("no value is shown failed", text(result).startswith("failed: no line"), text(result))
result = case("timing_vx", "error", status=1)
check("error line is a failure", failed(result, "the measure q_1mv"), result.failures)
check("error line leaves its log path out of the cell", "see build" not in text(result), text(result))
result = case("timing_vx", "garbled")
check("garbled line is a failure", failed(result, "unreadable line"), result.failures)
result = case("timing_vx", "empty")
check("empty output is a failure", failed(result, "signoff printed nothing"), result.failures)
result = case("unstarved_dead", "stray_line")
check("a line of no known form is a failure", failed(result, "unreadable line 'Traceback"), result.failures)
result = case("unstarved_dead", "missing_figure")
check("a missing figure is a failure", failed(result, "no value of unstarved_unit_ps"), result.failures)
result = case("offset_vout", "no_measure", status=1)
check("a row not measured is a failure", failed(result, "row offset_vout not measured"), result.failures)
result = case("timing_vx", "good", status=1)
check("a non-zero exit with no missed row is a failure", failed(result, "exited with status 1"), result.failures)
result = case("timing_vx", "good", crossing="fast_hot")
check("figures of another crossing are a failure", failed(result, "unreadable line"), result.failures)
result = read("timing_vx", "slow_cold", "", 0, ROWS, timed_out=True)
check("a run stopped by the guard is a failure", failed(result, "no result within 30 minutes"), result.failures)

# bench missing from the configuration
runs, absent = crossings.plan(["offset_vx", "timing_vout"], set(crossings.benches_of(SETTINGS)), ["slow_cold"])
check("a configured bench runs", runs == [("offset_vx", "slow_cold")], runs)
check("a bench missing from the configuration is a failure",
      [result.failures for result in absent] == [["not in signoff/buck.toml"]], absent)
check("a missing bench fails the exit status", failures_in(absent))
listing = report(absent, ["timing_vout"], CROSSINGS[:1], "x", 0, 0, 1)
check("a missing bench is listed", "``timing_vout`` failed at slow_cold: not in signoff/buck.toml." in listing)

# both orders of two rows holding one figure
lines = (CASES / "two_rows.txt").read_text().splitlines()
for order in (lines, [lines[0], lines[2], lines[1], lines[3]]):
    result = read("offset_vx", "slow_cold", "\n".join(order), 1, ROWS)
    check("the worst of two rows is shown in either order",
          "``offset_mv`` -16.911 mV 3sigma, missed" in text(result), text(result))

# both orders of a figure printed twice
first, second = ((CASES / f"{name}.txt").read_text().splitlines()[0] for name in ("unstarved", "unstarved_slower"))
for order in ((first, second), (second, first)):
    result = read("unstarved_dead", "slow_cold", "\n".join(order), 0, ROWS)
    check("a figure printed twice is a failure in either order",
          result.failures == ["unstarved_unit_ps printed as 300.36 and 312.5"], result.failures)

# both orders of two results
good = case("timing_vx", "good")
missed = case("transfer_dead", "transfer_rows", status=1)
hot = case("timing_vx", "garbled")
hot.crossing = "fast_hot"
texts = {report(order, ["timing_vx", "transfer_dead"], CROSSINGS, "x", 3, 60, 2)
         for order in ([good, missed, hot], [hot, missed, good])}
check("the report does not depend on the order of results", len(texts) == 1)
check("a result that never came is a failure", "failed at fast_hot: no result" in texts.pop())

# guard on a run that does not end
with tempfile.TemporaryDirectory() as folder:
    outcome = crossings.run("guard", "case", guard=0.5, command=["sleep", "30"], out=f"{folder}/guard-case")
    check("the guard stops a run", outcome[4] and outcome[5] < 20, outcome)

finish()
