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


def finish():
    print(f"{len(failures)} failed" if failures else "all passed")
    sys.exit(1 if failures else 0)
