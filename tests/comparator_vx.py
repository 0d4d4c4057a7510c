import math
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from offset_shift import SPICEINIT, CheckFailed, run_deck

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "schematic" / "comparator_vx.spice"
VDD = 1.5

# tolerances of the comparisons
DELAY_PS = 2.0
INSTANT_PS = 1.0
CLOCK_SHIFT_PS = 50.0
REFERENCE_MV = 10.0
STRESS_V = 0.05

failures = []


def check(name, passed, detail=""):
    print(f"{'ok  ' if passed else 'FAIL'} {name}" + (f": {detail}" if detail else ""))
    if not passed:
        failures.append(name)


def figures(log):
    """Every 'name = number' line, each name printed once."""
    found = {}
    for name, text in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", log):
        if name in found:
            raise CheckFailed(f"{name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise CheckFailed(f"{name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise CheckFailed(f"{name} is not finite: {text}")
        found[name] = value
    return found


def figure(values, name):
    if name not in values:
        raise CheckFailed(f"no figure {name}")
    return values[name]


def deck(bench, edits=(), after_control=""):
    """BENCH on the built schematic at tt without mismatch, with text EDITS {old: new} applied."""
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    for old, new in edits:
        if old not in text:
            raise CheckFailed(f"{bench}: '{old}' is not in the bench")
        text = text.replace(old, new)
    title, *lines = text.splitlines()
    body = [line for line in lines if not re.match(r"(?i)\s*\.(lib|include|end)\s", line + " ")]
    if after_control:
        body = [line + "\n" + after_control if line.strip() == ".control" else line for line in body]
    return "\n".join([title, f".lib {models} tt", f".include {SCHEMATIC}", *body, ".end", ""])


def simulate(folder, name, text):
    return figures(run_deck(folder, name, text))


def crossings(time, wave, level, rising):
    """Times at which WAVE crosses LEVEL in one direction, by linear interpolation."""
    above = wave > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for index in edges:
        if bool(above[index + 1]) != rising:
            continue
        fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
        found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found


def delay_from_waveform(path):
    """Slower of the second-edge Q and third-edge QB delays, in ps, from a wrdata file."""
    data = np.loadtxt(path)
    time, clock, q, qb = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    edges = crossings(time, clock, VDD / 2, rising=False)
    if len(edges) < 3:
        raise CheckFailed(f"the waveform holds {len(edges)} falling clock edges, not 3")
    q_rise = [t for t in crossings(time, q, VDD / 2, rising=True) if t > edges[1]]
    qb_rise = [t for t in crossings(time, qb, VDD / 2, rising=True) if t > edges[2]]
    if not q_rise or not qb_rise:
        raise CheckFailed("Q or QB does not rise after its edge in the waveform")
    return 1e12 * max(q_rise[0] - edges[1], qb_rise[0] - edges[2])


def clock_to_q(folder):
    """The printed 10 mV clock to Q against the same delay read from the waveform."""
    values = simulate(folder, "timing", deck("timing_vx", [(
        "let clock_to_q_10mv_ps = 1e12*max(q_10mv, qb_10mv)",
        "let clock_to_q_10mv_ps = 1e12*max(q_10mv, qb_10mv)\n"
        "wrdata waveform.txt v(clkb) v(q) v(qb)")]))
    printed = figure(values, "clock_to_q_10mv_ps")
    recomputed = delay_from_waveform(folder / "waveform.txt")
    check("clock to Q at 10 mV read again from the waveform", abs(printed - recomputed) <= DELAY_PS,
          f"{printed:.1f} ps printed, {recomputed:.1f} ps from the waveform")


def sampling(folder):
    """The sampling instant moves with the clock edge and with the reference."""
    plain = simulate(folder, "sampling", deck("sampling_vx"))
    instant = figure(plain, "sampling_ps")
    slew = figure(plain, "slew_v_per_ns")
    check("slew of the ramp is (VDD - VOUT) TON / (L CX)", abs(slew - (VDD - 0.8) * 2.5) < 0.01,
          f"{slew:.4f} V/ns")

    late = simulate(folder, "sampling_late_clock", deck("sampling_vx", [
        ("pulse({vdd} 0 4.95n", "pulse({vdd} 0 5.0n")]))
    moved = figure(late, "sampling_ps") - instant
    check("a clock edge 50 ps later moves the instant by +50 ps", abs(moved - CLOCK_SHIFT_PS) <= 2 * INSTANT_PS,
          f"{instant:.2f} ps, then {moved:+.2f} ps")

    # An ideal sampler would move by 10 mV / slew. The INP device's gain falls as the ramp runs away
    # from PGND within the aperture, so the instant moves further, but by less than twice that.
    raised = simulate(folder, "sampling_raised_reference", deck("sampling_vx", [
        ("vminus INN 0 {reference}", f"vminus INN 0 {{reference + {REFERENCE_MV}m}}")]))
    moved = figure(raised, "sampling_ps") - instant
    ideal = REFERENCE_MV / slew
    check(f"INN at +{REFERENCE_MV:.0f} mV moves the instant later by 1 to 2 times {ideal:.2f} ps",
          ideal <= moved <= 2 * ideal, f"{moved:+.2f} ps")
    printed = figure(plain, "offset_gain") * ideal
    check("offset_gain gives the same move", abs(moved - printed) <= INSTANT_PS,
          f"{printed:+.2f} ps from offset_gain {figure(plain, 'offset_gain'):.4f}")


def device_voltages(folder):
    """Decisions and device voltages against hand values, and a wrong reference caught."""
    plain = simulate(folder, "range", deck("range_vx"))
    check("every decision over the range is right", figure(plain, "wrong_decisions") == 0,
          f"{figure(plain, 'wrong_decisions'):.0f} wrong")

    # with VX a diode drop below PGND the tail and the drains reach VDD while the gate sits at -0.7 V
    for name in ("stress_low_gs_v", "stress_low_gd_v", "stress_low_gw_v"):
        value = figure(plain, name)
        check(f"{name} is VDD + 0.7 V", abs(value - (VDD + 0.7)) <= STRESS_V, f"{value:.3f} V")

    # with VX a diode drop above PVIN the gate sits 0.7 V above the well and over VDD above the reset drain
    value = figure(plain, "stress_high_gw_v")
    check("stress_high_gw_v is 0.7 V", abs(value - 0.7) <= STRESS_V, f"{value:.3f} V")
    value = figure(plain, "stress_high_gd_v")
    check("stress_high_gd_v is at least VDD + 0.7 V", VDD + 0.7 - STRESS_V <= value <= VDD + 0.7 + 0.3,
          f"{value:.3f} V")

    # a reference 50 mV above PGND makes the decisions at +10 mV and +30 mV disagree with the sign of VX
    shifted = simulate(folder, "range_shifted_reference", deck("range_vx", [
        ("vminus INN 0 0", "vminus INN 0 50m")]))
    wrong = figure(shifted, "wrong_decisions")
    check("a reference at +50 mV gives two wrong decisions", wrong == 2, f"{wrong:.0f} wrong")
    check("the range then ends at the level below the first wrong one", figure(shifted, "range_high_v") == -0.01,
          f"range_high_v {figure(shifted, 'range_high_v')}")

    # a window that ends before any decision settles
    short = simulate(folder, "range_short_window", deck("range_vx", [
        ("tran 10p 24n 0 10p", "tran 10p 5.2n 0 10p")]))
    wrong = figure(short, "wrong_decisions")
    check("a window that ends at 5.2 ns leaves every decision wrong", wrong == 16, f"{wrong:.0f} wrong")


def reading():
    """The reading of printed figures refuses what it can't read."""
    def refused(text):
        try:
            figures(text)
        except CheckFailed:
            return True
        return False

    check("a printed figure is read", figures("sampling_ps = 4.8425e+02\n") == {"sampling_ps": 484.25})
    check("a garbled figure fails", refused("sampling_ps = 4.8.4\n"))
    check("a figure printed twice fails", refused("sampling_ps = 1\nsampling_ps = 2\n"))
    check("a figure that is not finite fails", refused("sampling_ps = nan\n"))
    try:
        figure({}, "sampling_ps")
        missing = False
    except CheckFailed:
        missing = True
    check("a missing figure fails", missing)


def main():
    if "PDK_ROOT" not in os.environ or not SCHEMATIC.is_file():
        print("FAIL comparator_vx benches: PDK_ROOT or the built schematic is missing")
        return 1
    reading()
    with tempfile.TemporaryDirectory(prefix="comparator_vx.") as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text(SPICEINIT)
        for step in (clock_to_q, sampling, device_voltages):
            try:
                step(folder)
            except (CheckFailed, OSError) as error:
                check(step.__name__, False, str(error))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
