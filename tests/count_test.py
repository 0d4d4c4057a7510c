import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from checks import check, finish, log_writer, printed, run_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "count.py"
DECK = ROOT / "benches" / "count_bias.sp"
FIGURE = re.compile(r"(\w+) = (-?\d+)")

scratch = Path(tempfile.mkdtemp(prefix="count_test."))


def run(*arguments, folder=None):
    return run_script(SCRIPT, *arguments, folder=folder)

written = log_writer(scratch)


def log(pairs, cycles=None):
    lines = [f"count_cycles {len(pairs) if cycles is None else cycles}"]
    lines += [f"count_cycle {cycle} {expected} {sampled}" for cycle, (expected, sampled) in enumerate(pairs)]
    return "\n".join(lines) + "\n"


def expect(name, result, errors, samples):
    texts, problems = printed(result, FIGURE)
    found = {name: int(text) for name, text in texts.items()}
    wanted = {"count_errors": errors, "count_samples": samples}
    if found != wanted:
        problems.append(f"printed {found}, expected {wanted}")
    check(name, not problems, "; ".join(problems) or f"count_errors = {errors}")


def refuse(name, result, says):
    problems = []
    if result.returncode == 0:
        problems.append("exit 0")
    if "=" in result.stdout:
        problems.append(f"printed {result.stdout.strip()!r}")
    message = result.stderr.strip()
    if not message.startswith("count: "):
        problems.append(f"no 'count: ' message, stderr {message!r}")
    elif says not in message:
        problems.append(f"message {message!r} does not say {says!r}")
    check(name, not problems, "; ".join(problems) or message)


right = [(code, code) for code in (90, 90, 91, 253, 254, 255, 255, 0, 128, 181)]

# figures
expect("all right", run(written("right", log(right))), 0, 10)
one_off = list(right)
one_off[5] = (255, 254)
expect("one code wrong", run(written("one_off", log(one_off))), 1, 10)
between = list(right)
between[9] = (181, -1)
expect("a bit between the levels", run(written("between", log(between))), 1, 10)
expect("one sample missing", run(written("missing", log(right).replace("count_cycle 4 254 254\n", ""))), 1, 9)
expect("no sample", run(written("none", "count_cycles 10\n")), 10, 0)
expect("ngspice's own lines", run(written("node", "count 0\ncount_level 1.5\ncounted 3\n" + log(right))), 0, 10)
forms = log(right).replace("count_cycle 9 181 181", "count_cycle 9.0 1.810000e+02 +181")
expect("number forms", run(written("forms", forms)), 0, 10)

folder = scratch / "run"
folder.mkdir()
(folder / "run.log").write_text(log(one_off))
expect("SIGNOFF_DIR", run(folder=folder), 1, 10)

# refused logs
refuse("missing log", run(scratch / "absent.log"), "cannot read")
refuse("no count_cycles line", run(written("no_cycles", log(right).split("\n", 1)[1])), "lacks the count_cycles")
refuse("empty log", run(written("empty", "")), "lacks the count_cycles")
refuse("garbled sample", run(written("garbled", log(right).replace("count_cycle 3 253 253", "count_cycle 3 253"))),
       "does not parse")
refuse("word for a code", run(written("word", log(right).replace("count_cycle 3 253 253", "count_cycle 3 253 x"))),
       "does not parse")
refuse("fractional cycle", run(written("fraction", log(right).replace("count_cycle 2 ", "count_cycle 2.5 "))),
       "does not parse")
refuse("repeated cycle", run(written("twice", log(right) + "count_cycle 4 254 254\n")), "repeats cycle 4")
refuse("cycle past the count", run(written("past", log(right) + "count_cycle 10 181 181\n")),
       "cycle 10, outside 0 to 9")
refuse("expected code past the top", run(written("top", log(right).replace("count_cycle 5 255 255",
                                                                          "count_cycle 5 256 255"))),
       "expects code 256")
refuse("sampled code below -1", run(written("below", log(right).replace("count_cycle 5 255 255",
                                                                        "count_cycle 5 255 -2"))),
       "samples code -2")
refuse("repeated count_cycles", run(written("counts", "count_cycles 10\n" + log(right))), "repeats count_cycles")
refuse("no cycles", run(written("zero", "count_cycles 0\n")), "gives 0 cycles")
refuse("no log named", run(), "SIGNOFF_DIR is not set")


# The deck's expected codes against a model of the counter: a load sets the
# code, a count moves it by 2^step unless that would leave 0 to 255, and a
# step of the acquisition counts down while the code lies above the target.
def schedule(text):
    rows = {}
    for name in ("loads", "inits", "counts", "steps", "downs"):
        match = re.search(rf"^compose {name} values ([\d ]+)$", text, re.MULTILINE)
        rows[name] = [int(word) for word in match[1].split()]
    target = int(re.search(r"^let target = (\d+)$", text, re.MULTILINE)[1])
    return [dict(zip(rows, entry)) for entry in zip(*rows.values())], target


def model(entries, target):
    code, codes = None, []
    for entry in entries:
        if entry["loads"]:
            code = entry["inits"]
        elif entry["counts"]:
            down = code > target if entry["downs"] == 2 else entry["downs"] == 1
            moved = code - 2 ** entry["steps"] if down else code + 2 ** entry["steps"]
            code = moved if 0 <= moved <= 255 else code
        codes.append(code)
    return codes


text = DECK.read_text()
entries, target = schedule(text)
stub = []
lines = iter(text.splitlines())
for line in lines:
    if line.startswith((".lib", ".include", "xdut", "+")):
        continue
    stub.append(line)
    if line.startswith("vss "):
        stub += [f"rstub{bit} BIAS{bit} 0 1meg" for bit in range(8)]
(scratch / "stub.sp").write_text("\n".join(stub) + "\n")
done = subprocess.run(["ngspice", "-b", "stub.sp"], cwd=scratch, capture_output=True, text=True, timeout=300)
printed = [int(float(match[1])) for match in re.finditer(r"^count_cycle \S+ (\S+) \S+$", done.stdout, re.MULTILINE)]
wanted = model(entries, target)
check("deck against the model", done.returncode == 0 and printed == wanted,
      f"deck {printed}, model {wanted}" if printed != wanted else f"{len(printed)} codes agree")
acquired = [code for code, entry in zip(wanted, entries) if entry["downs"] == 2 and entry["counts"]]
check("acquisition reaches the target", acquired[6] == target,
      f"codes {acquired[:7]} after STEP6 to STEP0, target {target}")

shutil.rmtree(scratch)
finish()
