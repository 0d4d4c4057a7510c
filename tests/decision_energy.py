import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from comparator_vx import check, failures, figure, figures
from offset_shift import SPICEINIT, CheckFailed, run_deck

ROOT = Path(__file__).resolve().parent.parent
CELLS = {"timing_vout": "comparator_vout", "timing_vx": "comparator_vx"}
SUPPLY = "100p"
TOLERANCE = 0.05


def window(text):
    """The start and end of the bench's energy window, in seconds."""
    found = re.findall(r"(?m)^meas tran charge integ i\(vdd\) from=(\S+) to=(\S+)$", text)
    if len(found) != 1:
        raise CheckFailed(f"the bench measures its supply charge {len(found)} times, not once")
    try:
        return tuple(float(value.rstrip("n")) * 1e-9 for value in found[0])
    except ValueError:
        raise CheckFailed(f"the energy window {found[0]} is not in ns") from None


def compare(bench_fj, capacitor_fj):
    """The relative difference of the two energies; a difference past TOLERANCE raises."""
    if bench_fj <= 0 or capacitor_fj <= 0:
        raise CheckFailed(f"an energy is not positive: {bench_fj} fJ and {capacitor_fj} fJ")
    difference = (bench_fj - capacitor_fj) / capacitor_fj
    if abs(difference) > TOLERANCE:
        raise CheckFailed(f"the bench gives {bench_fj:.1f} fJ and the supply capacitor "
                          f"{capacitor_fj:.1f} fJ, {100 * difference:+.1f} %")
    return difference


def self_test():
    for name, bench_fj, capacitor_fj, passes in [
        ("equal", 500.0, 500.0, True),
        ("just inside, bench higher", 524.0, 500.0, True),
        ("just past, bench higher", 526.0, 500.0, False),
        ("just inside, bench lower", 476.0, 500.0, True),
        ("just past, bench lower", 474.0, 500.0, False),
        ("twice the capacitor", 1000.0, 500.0, False),
        ("half the capacitor", 250.0, 500.0, False),
        ("negative bench", -500.0, 500.0, False),
    ]:
        try:
            compare(bench_fj, capacitor_fj)
            passed = passes
        except CheckFailed:
            passed = not passes
        check(f"comparison, {name}", passed, f"{bench_fj} fJ against {capacitor_fj} fJ")
    for name, log in [
        ("no energy", "clock_to_q_1mv_ps = 1500\n"),
        ("garbled energy", "energy_fj = 5oo\n"),
        ("energy twice", "energy_fj = 500\nenergy_fj = 510\n"),
    ]:
        try:
            figure(figures(log), "energy_fj")
            check(f"reading, {name}", False, "was read")
        except CheckFailed as error:
            check(f"reading, {name}", True, f"refused: {error}")
    for name, text in [
        ("no window", "meas tran q_1mv trig v(clk) val=0.75 rise=2 targ v(q) val=0.75 rise=1\n"),
        ("window in ps", "meas tran charge integ i(vdd) from=29p to=49p\n"),
    ]:
        try:
            window(text)
            check(f"window, {name}", False, "was read")
        except CheckFailed as error:
            check(f"window, {name}", True, f"refused: {error}")


def decks(bench, cell):
    """The bench on the extracted cell at tt, and the same circuit fed from a charged capacitor."""
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    start, end = window(text)
    title, *lines = text.splitlines()
    body = [line for line in lines if not re.match(r"(?i)\s*\.(lib|include|end)\s", line + " ")]
    plain = "\n".join([title, f".lib {models} tt", f".include {extracted}", *body, ".end", ""])

    circuit = body[:body.index(".control")]
    if circuit.count("vdd VDD 0 {vdd}") != 1:
        raise CheckFailed(f"{bench} does not feed VDD from one source 'vdd VDD 0 {{vdd}}'")
    circuit[circuit.index("vdd VDD 0 {vdd}")] = f"cdd VDD 0 {SUPPLY}"
    control = [
        ".ic v(vdd)={vdd}",
        ".control",
        f"tran 5p {end + 1e-9} 0 20p",
        f"meas tran first find v(vdd) at={start}",
        f"meas tran last find v(vdd) at={end}",
        f"let energy_fj = 1e15*{SUPPLY.replace('p', 'e-12')}*(first^2 - last^2)/2",
        "print energy_fj",
        ".endc",
    ]
    capacitor = "\n".join([title, f".lib {models} tt", f".include {extracted}", *circuit, *control, ".end", ""])
    return plain, capacitor


def measure(bench, cell):
    done = subprocess.run(["signoff", "extract", "signoff/buck.toml", cell], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0 or not (ROOT / "build" / "extracted" / f"{cell}.spice").is_file():
        raise CheckFailed(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-300:]}")
    plain, capacitor = decks(bench, cell)
    with tempfile.TemporaryDirectory(prefix="decision_energy.") as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text(SPICEINIT)
        bench_fj = figure(figures(run_deck(folder, "bench", plain)), "energy_fj")
        capacitor_fj = figure(figures(run_deck(folder, "capacitor", capacitor)), "energy_fj")
    return bench_fj, capacitor_fj


def main():
    self_test()
    if "PDK_ROOT" not in os.environ:
        check("energy", False, "PDK_ROOT is not set")
        return 1
    for bench, cell in CELLS.items():
        try:
            bench_fj, capacitor_fj = measure(bench, cell)
            difference = compare(bench_fj, capacitor_fj)
            check(f"energy, {bench}", True, f"{bench_fj:.1f} fJ from the bench, {capacitor_fj:.1f} fJ "
                  f"from a {SUPPLY}F supply capacitor, {100 * difference:+.2f} %, extracted cell at tt")
        except (CheckFailed, OSError, ValueError) as error:
            check(f"energy, {bench}", False, str(error))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
