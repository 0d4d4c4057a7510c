import math
import re

from post import Refused, log_text, serve

KEYWORD = re.compile(r"transfer(?:_|\b)")
NUMBER = re.compile(r"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf(?:inity)?)", re.IGNORECASE)


def value(text, where):
    if not NUMBER.fullmatch(text):
        return None
    number = float(text)
    if not math.isfinite(number):
        raise Refused(f"{where}: {text} is not a finite number")
    return number


def whole(text, where):
    number = value(text, where)
    if number is None or number != int(number):
        return None
    return int(number)


def read(log):
    text = log_text(log)

    settings = {}
    delays = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not KEYWORD.match(words[0]):
            continue
        where = f"{log} line {number}"
        garbled = Refused(f"{where} does not parse: {line.strip()!r}")

        if words[0] in ("transfer_codes", "transfer_fine", "transfer_bits") and len(words) == 2:
            count = whole(words[1], where)
            if count is None:
                raise garbled
            if words[0] in settings:
                raise Refused(f"{where} repeats {words[0]}")
            settings[words[0]] = count
        elif words[0] == "transfer" and len(words) == 3:
            code = whole(words[1], where)
            delay = value(words[2], where)
            if code is None or delay is None:
                raise garbled
            delays.append((code, delay, number))
        else:
            raise garbled

    if not settings and not delays:
        raise Refused(f"{log} holds no transfer lines")
    if "transfer_codes" not in settings:
        raise Refused(f"{log} lacks the transfer_codes line")
    if "transfer_fine" in settings and "transfer_bits" in settings:
        raise Refused(f"{log} gives both transfer_fine and transfer_bits, and needs only one of them")
    if "transfer_fine" not in settings and "transfer_bits" not in settings:
        raise Refused(f"{log} lacks the transfer_fine line and the transfer_bits line, and needs one of them")
    return settings["transfer_codes"], settings.get("transfer_fine"), settings.get("transfer_bits"), delays


def order(codes, fine, bits, delays, log):
    if codes < 2:
        raise Refused(f"transfer_codes is {codes}, and a line needs at least 2 codes")
    if bits is not None:
        if bits < 2:
            raise Refused(f"transfer_bits is {bits}, so the line has no major transition")
        # bit length first, so a huge transfer_bits never builds 2 ** bits
        if bits >= codes.bit_length() or codes != 2 ** bits:
            raise Refused(f"transfer_codes {codes} is not 2 ** {bits} for transfer_bits {bits}")
    elif fine < 1 or codes % fine:
        raise Refused(f"transfer_codes {codes} is not a multiple of transfer_fine {fine}")
    elif codes == fine:
        raise Refused(f"transfer_fine {fine} equals transfer_codes, so the line has no coarse boundary")

    # every code once, then in order
    first = {}
    for code, _, line in delays:
        if code in first:
            raise Refused(f"{log} line {line} repeats code {code} of line {first[code]}")
        first[code] = line
    missing = [code for code in range(codes) if code not in first]
    outside = [code for code in sorted(first) if not 0 <= code < codes]
    if missing or outside:
        problems = []
        if missing:
            problems.append(f"{listed(missing)} missing")
        if outside:
            problems.append(f"{listed(outside)} outside 0 to {codes - 1}")
        raise Refused(f"{log} has {len(delays)} delay lines for transfer_codes {codes}, {' and '.join(problems)}")
    for (earlier, _, _), (later, _, line) in zip(delays, delays[1:]):
        if later < earlier:
            raise Refused(f"{log} line {line} gives code {later} after code {earlier}, out of order")
    return [delay for _, delay, _ in delays]


def listed(codes):
    return f"code {codes[0]}" if len(codes) == 1 else f"codes {', '.join(map(str, codes))}"


def figures(delays, fine, bits):
    codes = len(delays)
    steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    span = delays[-1] - delays[0]
    if not all(map(math.isfinite, steps + [span])):
        raise Refused("a delay difference overflows")
    if span <= 0:
        raise Refused(f"the delay does not rise from code 0 ({delays[0]:.3f} ps) to code {codes - 1} "
                      f"({delays[-1]:.3f} ps), so the line has no LSB")

    lsb = span / (codes - 1)
    dnl = [step / lsb - 1 for step in steps]
    highest = max(range(len(dnl)), key=dnl.__getitem__)
    lowest = min(range(len(dnl)), key=dnl.__getitem__)

    lines = [
        ("lsb_ps", lsb, 3),
        ("range_ps", span, 3),
        ("dnl_max_lsb", dnl[highest], 4),
        ("dnl_max_code", highest, None),
        ("dnl_min_lsb", dnl[lowest], 4),
        ("dnl_min_code", lowest, None),
        ("monotonic", int(all(step > 0 for step in steps)), None),
    ]

    # coarse boundaries, or the steps where bit K first rises
    if bits is None:
        group = "boundary"
        picks = [dnl[coarse * fine - 1] for coarse in range(1, codes // fine)]
    else:
        group = "major"
        picks = [dnl[2 ** bit - 1] for bit in range(1, bits)]
    lines += [(f"dnl_{group}_{index}_lsb", pick, 4) for index, pick in enumerate(picks, 1)]
    lines += [(f"dnl_{group}_max_lsb", max(picks), 4), (f"dnl_{group}_min_lsb", min(picks), 4)]
    return [f"{name} = {shown(number, places)}" for name, number, places in lines]


def shown(number, places):
    if places is None:
        return str(number)
    text = f"{number:.{places}f}"
    # rounding leaves -0.0000 for a tiny negative residue, which reads as a sign error
    return f"{0:.{places}f}" if float(text) == 0 else text


def main(log):
    codes, fine, bits, delays = read(log)
    return figures(order(codes, fine, bits, delays, log), fine, bits)


if __name__ == "__main__":
    serve("transfer", main)
