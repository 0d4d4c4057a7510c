import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("offset_vout", "offset_vx")

SEED = 1
SERIES_VOLTS = 0.010
# the series source raises INP, so the threshold seen at the sources falls by 10 mV
EXPECTED_SHIFT_MV = -10.0
TOLERANCE_MV = 1.0
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class CheckFailed(Exception):
    pass


def read_offset(log):
    found = re.findall(r"(?m)^offset_mv\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise CheckFailed(f"expected one line 'offset_mv = number', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise CheckFailed(f"offset_mv is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise CheckFailed(f"offset_mv is not finite: {found[0]}")
    return value


def judge(plain_mv, shifted_mv):
    shift = shifted_mv - plain_mv
    if abs(shift - EXPECTED_SHIFT_MV) > TOLERANCE_MV:
        raise CheckFailed(f"the series source moved the offset by {shift:+.3f} mV, "
                          f"not {EXPECTED_SHIFT_MV:+.1f} +- {TOLERANCE_MV:.1f} mV")
    return shift


def paths(bench):
    """The deck of BENCH and the built schematic that it includes."""
    deck = ROOT / "benches" / f"{bench}.sp"
    if not deck.is_file():
        raise CheckFailed(f"{deck.relative_to(ROOT)} does not exist")
    found = re.findall(r"(?m)^\.include\s+\.\./build/schematic/(\w+)\.spice\s*$", deck.read_text())
    if len(found) != 1:
        raise CheckFailed(f"{deck.relative_to(ROOT)} includes {len(found)} built schematics, not one")
    schematic = ROOT / "build" / "schematic" / f"{found[0]}.spice"
    if not schematic.is_file():
        raise CheckFailed(f"{schematic.relative_to(ROOT)} does not exist")
    return deck, schematic


def deck(bench, series_volts, text=None):
    """The bench with the kit's mismatch models, a fixed seed and the series source set."""
    path, schematic = paths(bench)
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    title, *lines = (text or path.read_text()).splitlines()
    body = [line for line in lines if not re.match(r"(?i)\s*\.(lib|include|end)\s", line + " ")]
    return "\n".join([title, f".lib {models} tt_mm", f".option seed={SEED}", f".include {schematic}",
                      *body, f".param shift={series_volts}", ".end", ""])


def run_deck(folder, name, text):
    """The log of ngspice on the deck TEXT, written to FOLDER as NAME.sp; a failed run raises."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise CheckFailed(f"ngspice exited with {done.returncode} on the {name} run")
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if errors:
        raise CheckFailed(f"ngspice reported an error on the {name} run: {errors[0].strip()}")
    return log


def simulate(folder, bench, name, series_volts, text=None):
    log = run_deck(folder, name, deck(bench, series_volts, text))
    try:
        return read_offset(log)
    except CheckFailed as error:
        raise CheckFailed(f"{name} run: {error}") from None


def compare(bench):
    try:
        paths(bench)
        if "PDK_ROOT" not in os.environ:
            raise CheckFailed("PDK_ROOT is not set")
        with tempfile.TemporaryDirectory(prefix="offset_shift.") as name:
            folder = Path(name)
            (folder / ".spiceinit").write_text(SPICEINIT)
            plain = simulate(folder, bench, "plain", 0)
            shifted = simulate(folder, bench, "shifted", SERIES_VOLTS)
        shift = judge(plain, shifted)
    except (CheckFailed, OSError) as error:
        print(f"FAIL {bench} shift: {error}")
        return False
    print(f"ok   {bench} shift: {plain:.3f} mV, then {shifted:.3f} mV with {SERIES_VOLTS * 1e3:.0f} mV in series "
          f"with INP ({shift:+.3f} mV), seed {SEED}, tt")
    return True


def main(benches):
    results = [compare(bench) for bench in benches or BENCHES]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
