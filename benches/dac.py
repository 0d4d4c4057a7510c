import math
import re

from post import Refused, log_text, serve

NUMBER = re.compile(r"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf(?:inity)?)", re.IGNORECASE)
STEP_LIMIT_PCT = 3.0


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise Refused(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise Refused(f"{where}: {text} is not a finite number")
    return value


def read(log):
    text = log_text(log)
    count = None
    currents = []
    for index, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].startswith("dac"):
            continue
        where = f"{log} line {index}"
        if words[0] == "dac_codes" and len(words) == 2 and count is None:
            count = number(words[1], where)
            if count != int(count) or count < 3:
                raise Refused(f"{where}: dac_codes {words[1]} is no count of codes")
            count = int(count)
        elif words[0] == "dac" and len(words) == 3:
            code = number(words[1], where)
            if code != len(currents):
                raise Refused(f"{where} gives code {words[1]} where code {len(currents)} is due")
            currents.append(number(words[2], where))
        else:
            raise Refused(f"{where} does not parse: {line.strip()!r}")
    if count is None:
        raise Refused(f"{log} lacks the dac_codes line")
    if len(currents) != count:
        raise Refused(f"{log} has {len(currents)} currents for dac_codes {count}")
    return currents


def figures(currents):
    codes = len(currents)
    lsb = (currents[-1] - currents[0]) / (codes - 1)
    if not lsb > 0:
        raise Refused("the current does not rise from the first code to the last, so the DAC has no LSB")
    steps = [later - earlier for earlier, later in zip(currents, currents[1:])]
    dnl = [step / lsb - 1 for step in steps]
    highest = max(range(len(dnl)), key=dnl.__getitem__)
    lowest = min(range(len(dnl)), key=dnl.__getitem__)

    # lowest code from which every step is within the limit, in percent of the current
    fine_from = codes - 1
    for code in range(codes - 2, -1, -1):
        if currents[code] <= 0 or 100 * steps[code] / currents[code] > STEP_LIMIT_PCT:
            break
        fine_from = code
    return [
        f"lsb_na = {1e9 * lsb:.4f}",
        f"pedestal_lsb = {currents[0] / lsb:.3f}",
        f"dnl_max_lsb = {dnl[highest]:.4f}",
        f"dnl_max_code = {highest}",
        f"dnl_min_lsb = {dnl[lowest]:.4f}",
        f"dnl_min_code = {lowest}",
        f"monotonic = {int(all(step > 0 for step in steps))}",
        f"step_3pct_from = {fine_from}",
    ]


def main(log):
    return figures(read(log))


if __name__ == "__main__":
    serve("dac", main)
