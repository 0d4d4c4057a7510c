import sys

failures = []


def check(name, passed, detail=""):
    print(f"{'ok  ' if passed else 'FAIL'} {name}" + (f": {detail}" if detail and not passed else ""))
    if not passed:
        failures.append(name)


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


def finish():
    print(f"{len(failures)} failed" if failures else "all passed")
    sys.exit(1 if failures else 0)
