import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
failures = []


def check(name, passed, detail):
    print(f"{'ok  ' if passed else 'FAIL'} {name}: {detail}")
    if not passed:
        failures.append(name)


def run_script(script, *arguments, folder=None):
    """Run SCRIPT with ARGUMENTS from the root, with SIGNOFF_DIR set to FOLDER or left out"""
    environment = {key: text for key, text in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(script), *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def log_writer(folder):
    """A function that writes TEXT to FOLDER/NAME.log and returns the path"""
    def written(name, text):
        log = folder / f"{name}.log"
        log.write_text(text)
        return log
    return written


def printed(result, pattern):
    """The figures {name: text} that RESULT printed in lines of PATTERN, and what was wrong with its run"""
    found = {}
    problems = []
    if result.returncode:
        problems.append(f"exit {result.returncode}, {result.stderr.strip()}")
    for line in result.stdout.splitlines():
        match = pattern.fullmatch(line)
        if not match:
            problems.append(f"stray line {line!r}")
            continue
        name, text = match.groups()
        if name in found:
            problems.append(f"{name} printed twice")
        found[name] = text
    return found, problems


def finish():
    print(f"{len(failures)} failed" if failures else "all passed")
    sys.exit(1 if failures else 0)
