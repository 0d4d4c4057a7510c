import re
import shutil
import tempfile
from pathlib import Path

from checks import check, finish, log_writer, printed, run_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "transfer.py"
CASES = ROOT / "tests" / "cases" / "transfer"
FIGURE = re.compile(r"(\w+) = (-?\d+(?:\.\d+)?)")

scratch = Path(tempfile.mkdtemp(prefix="transfer_test."))


def run(*arguments, folder=None):
    return run_script(SCRIPT, *arguments, folder=folder)


def case(name):
    return CASES / f"{name}.txt"

written = log_writer(scratch)


def lines(codes, fine, delays):
    body = [f"transfer_codes {codes}", f"transfer_fine {fine}"]
    body += [f"transfer {code} {delay}" for code, delay in enumerate(delays)]
    return "\n".join(body) + "\n"


def names(codes, fine, bits=None):
    fixed = {"lsb_ps", "range_ps", "dnl_max_lsb", "dnl_max_code", "dnl_min_lsb", "dnl_min_code", "monotonic"}
    if bits is not None:
        picks = {f"dnl_major_{bit}_lsb" for bit in range(1, bits)}
        return fixed | picks | {"dnl_major_max_lsb", "dnl_major_min_lsb"}
    picks = {f"dnl_boundary_{coarse}_lsb" for coarse in range(1, codes // fine)}
    return fixed | picks | {"dnl_boundary_max_lsb", "dnl_boundary_min_lsb"}


def places(name):
    return 4 if name.endswith("_lsb") else 3 if name.endswith("_ps") else 0


def figures(result):
    texts, problems = printed(result, FIGURE)
    found = {}
    for name, text in texts.items():
        decimals = len(text.partition(".")[2])
        if decimals != places(name):
            problems.append(f"{name} = {text} has {decimals} decimals, not {places(name)}")
        found[name] = float(text) if places(name) else int(text)
    return found, problems


def expect(name, result, codes, fine, expected, bits=None):
    found, problems = figures(result)
    wrong = sorted(set(found) ^ names(codes, fine, bits))
    if wrong:
        problems.append(f"missing or extra {', '.join(wrong)}")
    for figure, wanted in expected.items():
        if figure not in found:
            continue
        if places(figure):
            passed = abs(found[figure] - wanted) <= 10.0 ** -places(figure)
        else:
            passed = found[figure] == wanted
        if not passed:
            problems.append(f"{figure} = {found[figure]}, expected {wanted:g}")
    shown = ", ".join(f"{figure} = {found[figure]:.{places(figure)}f}" for figure in expected if figure in found)
    check(name, not problems, "; ".join(problems) or shown)
    return found


def refuse(name, result, says):
    problems = []
    if result.returncode == 0:
        problems.append("exit 0")
    printed = [line for line in (result.stdout + result.stderr).splitlines() if "=" in line]
    if printed:
        problems.append(f"printed {printed[0]!r}")
    message = result.stderr.strip()
    if not message.startswith("transfer: "):
        problems.append(f"no 'transfer: ' message, stderr {message!r}")
    elif says not in message:
        problems.append(f"message {message!r} does not say {says!r}")
    check(name, not problems, "; ".join(problems) or message)


def side(name, value, limit, above):
    passed = value is not None and (value > limit if above else value < limit)
    check(name, passed, f"{value} is {'above' if above else 'below'} {limit}" if passed else f"read {value}")


# uniform line, delays and codes in exponent form
expect("uniform", run(case("uniform")), 8, 4, {
    "lsb_ps": 10.0, "range_ps": 70.0, "dnl_max_lsb": 0.0, "dnl_min_lsb": 0.0, "monotonic": 1,
    "dnl_boundary_1_lsb": 0.0, "dnl_boundary_max_lsb": 0.0, "dnl_boundary_min_lsb": 0.0})

# one step near +0.5 LSB, the others near -0.25 LSB, on an LSB of 10 ps
found = expect("high_past", run(case("high_past")), 4, 2, {
    "lsb_ps": 10.0, "dnl_max_lsb": 0.502, "dnl_max_code": 1, "dnl_min_lsb": -0.252, "dnl_min_code": 2,
    "monotonic": 1, "dnl_boundary_1_lsb": 0.502})
side("high_past above 0.5", found.get("dnl_max_lsb"), 0.5, True)
found = expect("high_inside", run(case("high_inside")), 4, 2, {
    "dnl_max_lsb": 0.498, "dnl_max_code": 1, "dnl_min_lsb": -0.25, "dnl_min_code": 0})
side("high_inside below 0.5", found.get("dnl_max_lsb"), 0.5, False)

# one step near -0.5 LSB, the others near +0.25 LSB
found = expect("low_past", run(case("low_past")), 4, 2, {
    "dnl_min_lsb": -0.502, "dnl_min_code": 1, "dnl_max_lsb": 0.252, "dnl_max_code": 2, "monotonic": 1})
side("low_past below -0.5", found.get("dnl_min_lsb"), -0.5, False)
found = expect("low_inside", run(case("low_inside")), 4, 2, {
    "dnl_min_lsb": -0.498, "dnl_min_code": 1, "dnl_max_lsb": 0.25, "dnl_max_code": 0})
side("low_inside above -0.5", found.get("dnl_min_lsb"), -0.5, True)

# steps of 20, -5 and 15 ps, then 15, 0 and 15 ps
expect("falling_step", run(case("falling_step")), 4, 2, {
    "monotonic": 0, "dnl_min_lsb": -1.5, "dnl_min_code": 1, "dnl_max_lsb": 1.0, "dnl_max_code": 0,
    "dnl_boundary_1_lsb": -1.5})
expect("flat_step", run(case("flat_step")), 4, 2, {"monotonic": 0, "dnl_min_lsb": -1.0, "dnl_min_code": 1})

# equal largest steps at codes 0 and 2, the lower code is reported
expect("tie", run(case("flat_step")), 4, 2, {"dnl_max_lsb": 0.5, "dnl_max_code": 0})

# steps of 16 and 13 ps at codes 1 and 5 in both orders, 8.2 ps elsewhere
expect("large_first", run(case("large_first")), 8, 4, {
    "dnl_max_lsb": 0.6, "dnl_max_code": 1, "dnl_min_lsb": -0.18, "dnl_boundary_1_lsb": -0.18})
expect("large_second", run(case("large_second")), 8, 4, {
    "dnl_max_lsb": 0.6, "dnl_max_code": 5, "dnl_min_lsb": -0.18, "dnl_boundary_1_lsb": -0.18})

# steps of 4 and 7 ps at codes 1 and 5 in both orders, 11.8 ps elsewhere
expect("small_first", run(case("small_first")), 8, 4, {
    "dnl_min_lsb": -0.6, "dnl_min_code": 1, "dnl_max_lsb": 0.18, "dnl_boundary_1_lsb": 0.18})
expect("small_second", run(case("small_second")), 8, 4, {
    "dnl_min_lsb": -0.6, "dnl_min_code": 5, "dnl_max_lsb": 0.18, "dnl_boundary_1_lsb": 0.18})

# fine steps of 10 ps, coarse steps of 12, 7 and 14 ps, so the LSB is 633 / 63 ps
expect("boundary", run(case("boundary")), 64, 16, {
    "lsb_ps": 633 / 63, "range_ps": 633.0,
    "dnl_boundary_1_lsb": 12 * 63 / 633 - 1, "dnl_boundary_2_lsb": 7 * 63 / 633 - 1,
    "dnl_boundary_3_lsb": 14 * 63 / 633 - 1,
    "dnl_boundary_max_lsb": 14 * 63 / 633 - 1, "dnl_boundary_min_lsb": 7 * 63 / 633 - 1,
    "dnl_max_lsb": 14 * 63 / 633 - 1, "dnl_max_code": 47, "dnl_min_lsb": 7 * 63 / 633 - 1, "dnl_min_code": 31,
    "monotonic": 1})

# binary line of 3 bits, steps of 9 ps but 16 ps at the MSB transition 3 -> 4, so the LSB is 70 / 7 ps
expect("binary uneven", run(case("binary_uneven")), 8, None, {
    "lsb_ps": 10.0, "range_ps": 70.0, "dnl_max_lsb": 16 / 10 - 1, "dnl_max_code": 3,
    "dnl_min_lsb": 9 / 10 - 1, "dnl_min_code": 0, "monotonic": 1,
    "dnl_major_1_lsb": 9 / 10 - 1, "dnl_major_2_lsb": 16 / 10 - 1,
    "dnl_major_max_lsb": 16 / 10 - 1, "dnl_major_min_lsb": 9 / 10 - 1}, bits=3)

# binary line of 4 bits on an LSB of 10 ps, steps of 14 and 7 ps at 1 -> 2 and 3 -> 4 in both orders,
# 11 ps at 7 -> 8, and the line's extremes of 17 and 4 ps at codes 10 and 12, away from the major transitions
expect("binary major first", run(case("binary_major_first")), 16, None, {
    "lsb_ps": 10.0, "range_ps": 150.0, "dnl_max_lsb": 0.7, "dnl_max_code": 10, "dnl_min_lsb": -0.6,
    "dnl_min_code": 12, "monotonic": 1,
    "dnl_major_1_lsb": 0.4, "dnl_major_2_lsb": -0.3, "dnl_major_3_lsb": 0.1,
    "dnl_major_max_lsb": 0.4, "dnl_major_min_lsb": -0.3}, bits=4)
expect("binary major second", run(case("binary_major_second")), 16, None, {
    "dnl_max_lsb": 0.7, "dnl_max_code": 10, "dnl_min_lsb": -0.6, "dnl_min_code": 12,
    "dnl_major_1_lsb": -0.3, "dnl_major_2_lsb": 0.4, "dnl_major_3_lsb": 0.1,
    "dnl_major_max_lsb": 0.4, "dnl_major_min_lsb": -0.3}, bits=4)

# other number forms, and lines that only resemble transfer lines
text = "transferred 4 vectors\n" + lines(4, 2, ["8E+02", "8.075e2", "+8.2252E+02", "830"]) + "transfers = 4\n"
expect("number forms", run(written("forms", text)), 4, 2, {"lsb_ps": 10.0, "dnl_max_lsb": 0.502, "dnl_max_code": 1})

# run folder of signoff
folder = scratch / "run"
folder.mkdir()
shutil.copy(case("uniform"), folder / "run.log")
expect("SIGNOFF_DIR", run(folder=folder), 8, 4, {"lsb_ps": 10.0, "range_ps": 70.0, "dnl_max_lsb": 0.0})
expect("argument before SIGNOFF_DIR", run(case("high_past"), folder=folder), 4, 2,
       {"lsb_ps": 10.0, "range_ps": 30.0, "dnl_max_lsb": 0.502})

# refused logs
refuse("missing log", run(scratch / "absent.log"), "cannot read")
refuse("no transfer lines", run(case("no_transfer")), "no transfer lines")
refuse("garbled delay", run(case("garbled_delay")), "does not parse")
refuse("missing code", run(case("missing_code")), "code 5 missing")
refuse("repeated code", run(case("repeated_code")), "repeats code 3")
refuse("out of order", run(case("out_of_order")), "out of order")
refuse("count disagrees", run(case("count_disagrees")), "9 delay lines for transfer_codes 8")
refuse("nan delay", run(case("nan_delay")), "not a finite number")
refuse("falling line", run(case("falling_line")), "no LSB")

refuse("flat line", run(written("flat", lines(4, 2, [800, 810, 790, 800]))), "no LSB")
refuse("infinite delay", run(written("infinite", lines(4, 2, [800, 810, "inf", 830]))), "not a finite number")
refuse("one code", run(written("one", lines(1, 1, [800]))), "at least 2 codes")
refuse("count not a multiple of fine", run(written("multiple", lines(8, 3, range(800, 880, 10)))), "not a multiple")
refuse("no coarse boundary", run(written("coarse", lines(4, 4, [800, 810, 820, 830]))), "no coarse boundary")

straight = lines(4, 2, [800, 810, 820, 830])
refuse("truncated delay line", run(written("truncated", straight.replace("transfer 3 830", "transfer 3"))),
       "does not parse")
refuse("fractional code", run(written("fraction", straight.replace("transfer 2 ", "transfer 2.5 "))),
       "does not parse")
refuse("unknown transfer_ line", run(written("unknown", "transfer_step 3\n" + straight)), "does not parse")
refuse("repeated count", run(written("twice", "transfer_codes 4\n" + straight)), "repeats transfer_codes")
refuse("no fine count", run(written("unfine", straight.replace("transfer_fine 2\n", ""))),
       "lacks the transfer_fine line")
refuse("no log named", run(), "SIGNOFF_DIR is not set")

# refused binary logs
refuse("binary codes not a power of 2", run(case("binary_codes_not_power")), "not 2 ** 3 for transfer_bits 3")
refuse("binary codes past the bits", run(case("binary_codes_past_bits")), "not 2 ** 4 for transfer_bits 4")
refuse("binary with fine count", run(case("binary_both")), "both transfer_fine and transfer_bits")
refuse("binary without bits", run(case("binary_neither")),
       "lacks the transfer_fine line and the transfer_bits line")
refuse("garbled bits", run(case("binary_garbled_bits")), "does not parse: 'transfer_bits 3.5'")
refuse("repeated bits", run(case("binary_repeated_bits")), "repeats transfer_bits")
refuse("one bit", run(case("binary_one_bit")), "transfer_bits is 1, so the line has no major transition")
refuse("run folder without log", run(folder=scratch / "empty"), "cannot read")

shutil.rmtree(scratch)
finish()
