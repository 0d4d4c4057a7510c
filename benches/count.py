import re

from post import Refused, log_text, serve

KEYWORD = re.compile(r"count_cycles?$")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
LARGEST = 255


def whole(text):
    if not NUMBER.fullmatch(text):
        return None
    number = float(text)
    if abs(number) > 1e9 or number != int(number):
        return None
    return int(number)


def read(log):
    text = log_text(log)

    cycles = None
    samples = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not KEYWORD.match(words[0]):
            continue
        where = f"{log} line {number}"
        values = [whole(word) for word in words[1:]]
        if None in values:
            raise Refused(f"{where} does not parse: {line.strip()!r}")

        if words[0] == "count_cycles" and len(values) == 1:
            if cycles is not None:
                raise Refused(f"{where} repeats count_cycles")
            if values[0] < 1:
                raise Refused(f"{where} gives {values[0]} cycles")
            cycles = values[0]
        elif words[0] == "count_cycle" and len(values) == 3:
            cycle, expected, sampled = values
            if cycle in samples:
                raise Refused(f"{where} repeats cycle {cycle}")
            if not 0 <= expected <= LARGEST:
                raise Refused(f"{where} expects code {expected}, outside 0 to {LARGEST}")
            if not -1 <= sampled <= LARGEST:
                raise Refused(f"{where} samples code {sampled}, outside -1 to {LARGEST}")
            samples[cycle] = (expected, sampled)
        else:
            raise Refused(f"{where} does not parse: {line.strip()!r}")

    if cycles is None:
        raise Refused(f"{log} lacks the count_cycles line")
    outside = sorted(cycle for cycle in samples if not 0 <= cycle < cycles)
    if outside:
        raise Refused(f"{log} samples cycle {outside[0]}, outside 0 to {cycles - 1}")
    return cycles, samples


# a cycle without a sample is an error, as is one whose code is wrong or
# has a bit between the levels
def errors(cycles, samples):
    return sum(1 for cycle in range(cycles)
               if cycle not in samples or samples[cycle][1] != samples[cycle][0])


def main(log):
    cycles, samples = read(log)
    return [f"count_errors = {errors(cycles, samples)}", f"count_samples = {len(samples)}"]


if __name__ == "__main__":
    serve("count", main)
