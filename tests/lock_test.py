import re
import tempfile
from pathlib import Path

from checks import check, finish, log_writer, printed, run_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "lock.py"
FIGURE = re.compile(r"(\w+) = (-?[\d.]+)")

scratch = Path(tempfile.mkdtemp(prefix="lock_test."))


def run(*arguments, folder=None):
    return run_script(SCRIPT, *arguments, folder=folder)

written = log_writer(scratch)


# Cycles 1 to 99 of a lock that holds 59 from cycle 37 on, with a compare
# every 16 cycles afterwards, as the deck prints them.
def cycles(codes=None, ready_from=37, starts=(49, 65, 81, 97)):
    codes = codes or {}
    lines = []
    code = 128
    for cycle in range(1, 100):
        code = codes.get(cycle, code if cycle < ready_from else 59)
        if cycle < 3:
            code = 128
        lines.append(f"lock_cycle {cycle} {code} {int(cycle >= ready_from)} {int(cycle in starts)}")
    return lines


def log(lines=None, ton=(59, 299.1), release=2):
    text = [f"lock_release {release}", "lock_cycles_run 100", "lock_timepoints 9000"]
    text += cycles() if lines is None else lines
    text += [f"lock_ton {ton[0]} {ton[1]}", "lock_fine_timepoints 800"]
    return "\n".join(text) + "\n"


def expect(name, result, wanted):
    texts, problems = printed(result, FIGURE)
    for key, value in wanted.items():
        if key not in texts:
            problems.append(f"no {key}")
        elif abs(float(texts[key]) - value) > 1e-3:
            problems.append(f"{key} = {texts[key]}, expected {value}")
    check(name, not problems, "; ".join(problems) or ", ".join(f"{k} = {texts[k]}" for k in wanted))


def refuse(name, result, says):
    problems = []
    if result.returncode == 0:
        problems.append("exit 0")
    if "=" in result.stdout:
        problems.append(f"printed {result.stdout.strip()!r}")
    message = result.stderr.strip()
    if not message.startswith("lock: "):
        problems.append(f"no 'lock: ' message, stderr {message!r}")
    elif says not in message:
        problems.append(f"message {message!r} does not say {says!r}")
    check(name, not problems, "; ".join(problems) or message)


# figures
expect("settled lock", run(written("settled", log())),
       {"lock_error_pct": -0.3, "lock_changes": 0, "lock_cycles": 35, "lock_code": 59, "lock_compares": 4})
expect("error just inside +3 %", run(written("high", log(ton=(59, 308.99)))), {"lock_error_pct": 2.997})
expect("error just past +3 %", run(written("past", log(ton=(59, 309.01)))), {"lock_error_pct": 3.003})
expect("error just past -3 %", run(written("low", log(ton=(59, 290.99)))), {"lock_error_pct": -3.003})
moved = cycles({cycle: 60 for cycle in range(50, 66)})
expect("one move and back", run(written("moved", log(moved))), {"lock_changes": 2, "lock_code": 59})
late = cycles({cycle: 58 for cycle in range(37, 66)})
expect("a late move up", run(written("late", log(late))), {"lock_changes": 1, "lock_code": 59})
expect("late release", run(written("release", log(release=3))), {"lock_cycles": 34})
forms = log().replace("lock_cycle 50 59 1 0", "lock_cycle 50.0 5.9e+01 1 0")
expect("number forms", run(written("forms", forms)), {"lock_changes": 0})
expect("ngspice's own lines", run(written("node", "lock 1\nlock_level 3\nlock_cycle_time 4\n" + log())), {"lock_changes": 0})

folder = scratch / "run"
folder.mkdir()
(folder / "run.log").write_text(log(ton=(59, 330.0)))
expect("SIGNOFF_DIR", run(folder=folder), {"lock_error_pct": 10.0})

# refused logs
refuse("missing log", run(scratch / "absent.log"), "cannot read")
refuse("empty log", run(written("empty", "")), "lacks the lock_release")
refuse("no fine run", run(written("no_fine", log().replace("lock_ton 59 299.1\n", ""))), "lacks the lock_ton")
refuse("a cycle misspelt", run(written("gap", log().replace("lock_cycle 20 ", "lock_cycles 20 "))), "lacks cycle 20")
refuse("a cycle dropped", run(written("dropped", "\n".join(
    line for line in log().splitlines() if not line.startswith("lock_cycle 20 ")) + "\n")), "lacks cycle 20")
refuse("garbled line", run(written("garbled", log().replace("lock_cycle 40 59", "lock_cycle 40 5x9"))),
       "does not parse")
refuse("code between the levels", run(written("mixed", log(cycles({70: -1}))), ), "reads no code")
refuse("READY never rises", run(written("never", log(cycles(ready_from=200)))), "READY never rises")
refuse("too few compares", run(written("few", log(cycles(starts=(49, 65, 81))))), "3 tracking compares")
refuse("fine run at another code", run(written("other", log(ton=(57, 300.0)))), "not the settled 59")
refuse("no delay", run(written("zero", log(ton=(59, 0.0)))), "is not a delay")
dropped_ready = log().replace("lock_cycle 60 59 1 0", "lock_cycle 60 59 0 0")
refuse("READY falls again", run(written("falls", dropped_ready)), "READY falls again")

finish()
