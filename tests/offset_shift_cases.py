import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from offset_shift import CheckFailed, judge, paths, read_offset

failures = []


def check(name, passed):
    print(f"{'ok  ' if passed else 'FAIL'} {name}")
    if not passed:
        failures.append(name)


def fails(function, *arguments):
    try:
        function(*arguments)
    except CheckFailed:
        return True
    return False


# limits of the shift
check("a shift of -10 mV passes", not fails(judge, 2.0, -8.0))
check("a shift just short of -9 mV fails", fails(judge, 2.0, -6.95))
check("a shift just past -11 mV fails", fails(judge, 2.0, -9.05))
check("a shift of +10 mV fails on its sign", fails(judge, -5.0, 5.0))

# what the bench printed
check("a printed offset is read", read_offset("x\noffset_mv = -1.25e+00\n") == -1.25)
check("no printed offset fails", fails(read_offset, "offset search: the threshold lies outside +-64 mV\n"))
check("a garbled offset fails", fails(read_offset, "offset_mv = 1.2.3\n"))
check("an offset printed twice fails", fails(read_offset, "offset_mv = 1\noffset_mv = 2\n"))

# which bench
check("a bench without a deck fails", fails(paths, "offset_none"))

sys.exit(1 if failures else 0)
