import re

from post import Refused, log_text, serve

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
TARGET_NS = 300.0
LEAST_COMPARES = 4
LARGEST = 255

# line keyword and the count of its values
SHAPES = {
    "lock_release": 1,
    "lock_cycles_run": 1,
    "lock_timepoints": 1,
    "lock_cycle": 4,
    "lock_ton": 2,
    "lock_fine_timepoints": 1,
}
KEYWORD = re.compile("|".join(SHAPES))


def number(text):
    if not NUMBER.fullmatch(text):
        return None
    value = float(text)
    return value if abs(value) < 1e12 else None


def read(log):
    text = log_text(log)
    single = {}
    cycles = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not KEYWORD.fullmatch(words[0]):
            continue
        where = f"{log} line {line_number}"
        keyword = words[0]
        values = [number(word) for word in words[1:]]
        if len(values) != SHAPES[keyword] or None in values:
            raise Refused(f"{where} does not parse: {line.strip()!r}")
        if keyword == "lock_cycle":
            cycle, code, ready, started = values
            if cycle != int(cycle) or cycle in cycles:
                raise Refused(f"{where} gives cycle {cycle} twice or not whole")
            if code != int(code) or not -1 <= code <= LARGEST:
                raise Refused(f"{where} gives code {code}, outside -1 to {LARGEST}")
            if ready not in (0, 1) or started not in (0, 1):
                raise Refused(f"{where} gives READY or start other than 0 or 1")
            cycles[int(cycle)] = (int(code), int(ready), int(started))
        else:
            if keyword in single:
                raise Refused(f"{where} repeats {keyword}")
            single[keyword] = values

    for keyword in SHAPES:
        if keyword != "lock_cycle" and keyword not in single:
            raise Refused(f"{log} lacks the {keyword} line")
    run = int(single["lock_cycles_run"][0])
    missing = [cycle for cycle in range(1, run) if cycle not in cycles]
    if missing or len(cycles) != run - 1:
        raise Refused(f"{log} lacks cycle {missing[0] if missing else '?'} of 1 to {run - 1}")
    return single, cycles


def judge(single, cycles):
    release = int(single["lock_release"][0])
    order = sorted(cycles)
    if any(cycles[cycle][0] < 0 for cycle in order):
        first = next(cycle for cycle in order if cycles[cycle][0] < 0)
        raise Refused(f"cycle {first} reads no code: a BIAS bit lies between the levels")
    ready = [cycle for cycle in order if cycles[cycle][1]]
    if not ready:
        raise Refused("READY never rises")
    locked = ready[0]
    if any(not cycles[cycle][1] for cycle in order if cycle > locked):
        raise Refused(f"READY falls again after cycle {locked}")

    after = [cycle for cycle in order if cycle > locked]
    compares = sum(cycles[cycle][2] for cycle in after)
    if compares < LEAST_COMPARES:
        raise Refused(f"{compares} tracking compares after READY, fewer than {LEAST_COMPARES}")
    changes = sum(1 for cycle in after if cycles[cycle][0] != cycles[cycle - 1][0])

    settled = cycles[order[-1]][0]
    code, ton_ns = single["lock_ton"]
    if int(code) != settled:
        raise Refused(f"the replica's delay was run at code {int(code)}, not the settled {settled}")
    if not 0 < ton_ns < 10 * TARGET_NS:
        raise Refused(f"the replica's delay of {ton_ns} ns is not a delay")

    return [
        f"lock_error_pct = {100 * (ton_ns - TARGET_NS) / TARGET_NS:.3f}",
        f"lock_changes = {changes}",
        f"lock_cycles = {locked - release}",
        f"lock_code = {settled}",
        f"lock_ton_ns = {ton_ns:.3f}",
        f"lock_compares = {compares}",
        f"timepoints = {int(single['lock_timepoints'][0])}",
        f"fine_timepoints = {int(single['lock_fine_timepoints'][0])}",
    ]


def main(log):
    return judge(*read(log))


if __name__ == "__main__":
    serve("lock", main)
