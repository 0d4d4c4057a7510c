import argparse
import math
import sys
from dataclasses import dataclass, replace

import numpy as np

from pulse_model import check_numbers, overrides, report

VIN_CORNERS = (1.35, 1.5, 1.65)
SPREADS = (-0.2, -0.1, 0.0, 0.1, 0.2)
ZVS_SPREADS = (-0.2, 0.0, 0.2)
LOADS = (400.0, 800.0)

# the paper's continuous-conduction example
PAPER_INDUCTANCE = 350e-6
PAPER_FREQUENCY = 1e6
PAPER_LOAD_CURRENT = 1e-3
PAPER_VIN = 1.5
PAPER_VOUT = 0.8

# limits
PULSE_SHARE = 0.75
RATE_MARGIN = 1.5
DEAD_RANGE = (0.5e-9, 1.4e-9)
VX_ON_BUDGET = 120e-3
IL_OFF_BUDGET = 450e-6

# terms of the two budgets
DEAD_STEP = 25e-12
SAMPLING_SKEW = 15e-12
VX_OFFSET = 20e-3
OFF_STEP = 2e-9
TD = 2e-9
IL_OFFSET = 10e-3
VOUT_SPAN = 1e-3

LOWER_BOUNDS = ("vx_on", "il_off", "fall_short")
UPPER_BOUNDS = ("rate", "fall_long")
SEARCH = (1e-6, 1e-3)
ZVS_SEARCH = (1e-6, 1.0)
STEPS = 200
HALVINGS = 40
AGREEMENT = 1e-3


@dataclass(frozen=True)
class Design:
    inductance: float = 10e-6
    dcr: float = 0.5
    tolerance: float = 0.1
    cx: float = 12e-12
    ton: float = 300e-9
    vout: float = 0.8
    ron_pmos: float = 1.0
    ron_nmos: float = 1.0
    clk_period: float = 1e-6

    def __post_init__(self):
        check_numbers(self)
        for name in ("inductance", "cx", "ton", "vout", "clk_period"):
            if getattr(self, name) == 0:
                raise ValueError(f"{name} is zero")
        if not self.tolerance < 1:
            raise ValueError(f"tolerance must be below 1: {self.tolerance!r}")

    @property
    def lossless(self):
        return replace(self, dcr=0.0, ron_pmos=0.0, ron_nmos=0.0)

    @property
    def has_losses(self):
        return self.dcr + self.ron_pmos + self.ron_nmos > 0


def corner_list(text):
    if not text.strip():
        raise ValueError("no VIN corners")
    vins = []
    for item in text.split(","):
        if not item.strip():
            raise ValueError(f"empty VIN corner in {text!r}")
        try:
            vins.append(float(item))
        except ValueError:
            raise ValueError(f"VIN corner is not a number: {item!r}") from None
    return tuple(vins)


def check_vin(design, vin):
    if isinstance(vin, bool) or not isinstance(vin, (int, float)) or not math.isfinite(vin):
        raise ValueError(f"VIN is not a number: {vin!r}")
    if not vin > design.vout:
        raise ValueError(f"VIN {vin} V is not above VOUT {design.vout} V")


def ccm_inductance(vin, vout, frequency, ripple, duty=None):
    duty = vout / vin if duty is None else duty
    return (vin - vout) * duty / (frequency * ripple)


def ccm_readings():
    current = PAPER_LOAD_CURRENT
    readings = {
        "boundary": ccm_inductance(PAPER_VIN, PAPER_VOUT, PAPER_FREQUENCY, 2 * current),
        "ripple_equal_load": ccm_inductance(PAPER_VIN, PAPER_VOUT, PAPER_FREQUENCY, current),
        "half_duty": ccm_inductance(PAPER_VIN, PAPER_VOUT, PAPER_FREQUENCY, current, duty=0.5),
    }
    return readings, nearest_reading(readings, PAPER_INDUCTANCE)


def nearest_reading(readings, target):
    if not readings:
        raise ValueError("no readings to compare")
    names = list(readings)
    distances = np.abs(np.log(np.array([readings[name] for name in names], dtype=float) / target))
    return names[int(np.argmin(distances))]


def pulse(design, vin, inductance):
    """Peak current, NMOS on-time to zero current and charge of one pulse into a held VOUT."""
    d = design
    check_vin(d, vin)
    rise = vin - d.vout
    r_on = d.ron_pmos + d.dcr
    r_off = d.ron_nmos + d.dcr

    if r_on > 0:
        tau = inductance / r_on
        settled = rise / r_on
        peak = -settled * math.expm1(-d.ton / tau)
        charge_on = settled * (d.ton - tau * -math.expm1(-d.ton / tau))
    else:
        peak = rise * d.ton / inductance
        charge_on = peak * d.ton / 2

    if r_off > 0:
        tau = inductance / r_off
        on_time = tau * math.log1p(peak * r_off / d.vout)
        charge_off = (peak + d.vout / r_off) * tau * -math.expm1(-on_time / tau) - d.vout * on_time / r_off
    else:
        on_time = peak * inductance / d.vout
        charge_off = peak * on_time / 2

    return peak, on_time, charge_on + charge_off


def zvs_limit(design, vin):
    """Largest L at which a TON pulse still carries VX to zero before the current reverses."""
    check_vin(design, vin)
    rise = vin - design.vout
    shortfall = design.vout ** 2 - rise ** 2
    if shortfall <= 0:
        return math.inf
    return (rise * design.ton) ** 2 / (design.cx * shortfall)


def paper_minimum(design, vin, peak):
    """The paper's least L for a peak current, from L IPK^2 > CX (VOUT^2 - (VIN - VOUT)^2); None if any L serves."""
    shortfall = design.vout ** 2 - (vin - design.vout) ** 2
    return design.cx * shortfall / peak ** 2 if shortfall > 0 else None


def ring_closed(design, vx_start, current, inductance):
    """Lossless L-CX ring about VOUT from the PMOS turn-off: time and current when VX reaches 0."""
    impedance = math.sqrt(inductance / design.cx)
    omega = 1 / math.sqrt(inductance * design.cx)
    swing = vx_start - design.vout
    amplitude = math.hypot(swing, impedance * current)
    if not amplitude > design.vout:
        return math.nan, math.nan
    phase = math.atan2(impedance * current, swing)
    angle = math.acos(-design.vout / amplitude) - phase
    return angle / omega, math.sqrt(amplitude ** 2 - design.vout ** 2) / impedance


def ring_integrated(design, vx_start, current, inductance, dcr=0.0):
    """The same ring by fourth-order Runge-Kutta, with the inductor's DCR if given."""
    cx, vout = design.cx, design.vout
    omega = 1 / math.sqrt(inductance * cx)

    # the step follows the shorter of the fall and 1/omega, so that a ring near the reversal
    # limit, which spends most of a half period near its lowest VX, is still resolved
    scale = 1 / omega
    if current > 0:
        scale = min(scale, cx * vx_start / current)
    step = scale / STEPS
    limit = 2 * math.pi / omega

    def slope(vx, il):
        return -il / cx, (vx - vout - il * dcr) / inductance

    time, vx, il = 0.0, vx_start, current
    while time < limit:
        a = slope(vx, il)
        b = slope(vx + step / 2 * a[0], il + step / 2 * a[1])
        c = slope(vx + step / 2 * b[0], il + step / 2 * b[1])
        d = slope(vx + step * c[0], il + step * c[1])
        vx_next = vx + step / 6 * (a[0] + 2 * b[0] + 2 * c[0] + d[0])
        il_next = il + step / 6 * (a[1] + 2 * b[1] + 2 * c[1] + d[1])

        # VX only falls while IL is positive, so whichever crosses first within the step decides
        if vx_next <= 0 or il_next <= 0:
            to_zero = vx / (vx - vx_next) if vx_next <= 0 else math.inf
            to_reversal = il / (il - il_next) if il_next <= 0 else math.inf
            if to_zero <= to_reversal:
                return time + to_zero * step, il + to_zero * (il_next - il)
            return math.nan, math.nan

        time, vx, il = time + step, vx_next, il_next
    raise RuntimeError("the ring neither reached zero nor reversed within a period")


def zvs_limit_integrated(design, vin, dcr=0.0):
    """zvs_limit found by bisection on the integrated ring."""
    check_vin(design, vin)

    def reaches(inductance):
        peak = (vin - design.vout) * design.ton / inductance
        return not math.isnan(ring_integrated(design, vin, peak, inductance, dcr)[1])

    low, high = ZVS_SEARCH
    if not reaches(low):
        return math.nan
    if reaches(high):
        return math.inf
    for _ in range(HALVINGS):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if reaches(middle) else (low, middle)
    return math.sqrt(low * high)


def figures(design, vin, inductance):
    d = design
    peak, on_time, charge = pulse(d, vin, inductance)
    vx_start = vin - peak * d.ron_pmos
    if d.has_losses:
        fall, at_zero = ring_integrated(d, vx_start, peak, inductance, d.dcr)
    else:
        fall, at_zero = ring_closed(d, vx_start, peak, inductance)
    slew = at_zero / d.cx
    found = {
        "vin": vin,
        "inductance": inductance,
        "losses": d.has_losses,
        "clk_period": d.clk_period,
        "ipk": peak,
        "nmos_on": on_time,
        "charge": charge,
        "fall": fall,
        "fall_linear": d.cx * vin / peak,
        "il_at_zero": at_zero,
        "slew": slew,
        "pulse": d.ton + fall + on_time,
        "zvs_ratio": zvs_limit(d, vin) / inductance,
        "vx_on": (DEAD_STEP + SAMPLING_SKEW) * slew + VX_OFFSET,
        "il_off": (OFF_STEP * d.vout / inductance + d.vout * TD / (2 * inductance)
                   + IL_OFFSET * d.cx / TD + VOUT_SPAN * (d.ton + on_time) / inductance),
        "dcr_loss": d.dcr * peak ** 2 * (d.ton + on_time) / 3 / (charge * d.vout),
    }
    for load in LOADS:
        found[f"rate_{load:.0f}"] = d.vout / load / charge
    return found


def judge(found):
    failures = []
    if not found["il_at_zero"] > 0:
        failures.append(("zvs", "the current reverses before VX reaches 0"))
    if not found["pulse"] <= PULSE_SHARE * found["clk_period"]:
        failures.append(("pulse", f"the pulse lasts {found['pulse'] * 1e9:.0f} ns"))
    for load in LOADS:
        rate = found[f"rate_{load:.0f}"]
        if not rate * RATE_MARGIN <= 1 / found["clk_period"]:
            failures.append(("rate", f"{rate / 1e3:.0f} kHz of pulses at {load:.0f} ohm"))
    if not found["vx_on"] <= VX_ON_BUDGET:
        failures.append(("vx_on", f"VX at turn-on budget {found['vx_on'] * 1e3:.1f} mV"))
    if not found["il_off"] <= IL_OFF_BUDGET:
        failures.append(("il_off", f"IL at turn-off budget {found['il_off'] * 1e6:.0f} uA"))
    if not found["fall"] >= DEAD_RANGE[0]:
        failures.append(("fall_short", f"VX falls in {found['fall'] * 1e9:.3f} ns"))
    if not found["fall"] <= DEAD_RANGE[1]:
        failures.append(("fall_long", f"VX falls in {found['fall'] * 1e9:.3f} ns"))
    return failures


def extreme(rows, key, pick):
    """The highest or lowest value of a figure over corners, with its row; a NaN anywhere wins."""
    if not rows:
        raise ValueError("no corners to compare")
    values = np.array([row[key] for row in rows], dtype=float)
    if pick == "highest":
        index = int(np.argmax(values))
    elif pick == "lowest":
        index = int(np.argmin(values))
    else:
        raise ValueError(f"pick must be highest or lowest: {pick!r}")
    return float(values[index]), rows[index]


def tightest(values, lower):
    """The tightest of several bounds on L; None is no bound, and a NaN, a bound that no L meets, wins."""
    values = [value for value in values if value is not None]
    if not values:
        return None
    return float(np.max(values)) if lower else float(np.min(values))


def window(lower, upper):
    low = tightest(lower, True)
    high = tightest(upper, False)
    return 0.0 if low is None else low, math.inf if high is None else high


def bound(design, vin, condition):
    """The inductance at which one condition starts or stops holding, for the part with and without losses."""
    def holds(inductance):
        return all(condition not in {name for name, _ in judge(figures(part, vin, inductance))}
                   for part in (design.lossless, design))

    low, high = SEARCH
    lower = condition in LOWER_BOUNDS
    at_low, at_high = holds(low), holds(high)
    if (lower and at_low) or (not lower and at_high):
        return None
    if (lower and not at_high) or (not lower and not at_low):
        return math.nan
    for _ in range(HALVINGS):
        middle = math.sqrt(low * high)
        if holds(middle) == lower:
            high = middle
        else:
            low = middle
    return high if lower else low


def corner_rows(design, vins, spreads):
    rows = []
    for vin in vins:
        for spread in spreads:
            inductance = design.inductance * (1 + spread)
            for part in (design.lossless, design):
                rows.append({**figures(part, vin, inductance), "spread": spread})
    return rows


def spread_name(spread):
    return f"l{round(spread * 100):+d}"


def where(row):
    losses = "with losses" if row["losses"] else "lossless"
    return f"{row['vin']:g} V, {row['inductance'] * 1e6:.2f} uH, {losses}"


def main(arguments):
    parser = argparse.ArgumentParser(description="inductor sizing: the paper's figures and the bounds of the part")
    parser.add_argument("--vin", default=",".join(f"{vin:g}" for vin in VIN_CORNERS),
                        help="VIN corners, V, separated by commas")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="design value")
    options = parser.parse_args(arguments)

    try:
        design = Design(**overrides(options.set, Design))
        vins = corner_list(options.vin)
        for vin in vins:
            check_vin(design, vin)
    except (TypeError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2

    results = []
    failures = []

    # paper, continuous conduction
    readings, nearest = ccm_readings()
    for name, value in readings.items():
        results += [(f"ccm.{name}_uh", value * 1e6), (f"ccm.{name}_ratio", value / PAPER_INDUCTANCE)]
    results.append(("ccm.nearest", nearest))

    # paper, reversal before VX reaches zero
    lossless = design.lossless
    differences = []
    for vin in (min(vins), max(vins)):
        closed = zvs_limit(design, vin)
        integrated = zvs_limit_integrated(design, vin)
        with_dcr = zvs_limit_integrated(design, vin, design.dcr)
        if math.isfinite(closed) or math.isfinite(integrated):
            differences.append(abs(integrated / closed - 1))
        tag = f"zvs.v{vin:g}"
        results += [(f"{tag}.l_max_uh", closed * 1e6), (f"{tag}.l_max_integrated_uh", integrated * 1e6),
                    (f"{tag}.l_max_integrated_dcr_uh", with_dcr * 1e6)]
        for spread in ZVS_SPREADS:
            inductance = design.inductance * (1 + spread)
            peak = pulse(lossless, vin, inductance)[0]
            at_zero = ring_closed(lossless, vin, peak, inductance)[1]
            at_zero_integrated = ring_integrated(lossless, vin, peak, inductance)[1]
            at_zero_lossy = figures(design, vin, inductance)["il_at_zero"]
            differences.append(abs(at_zero_integrated / at_zero - 1))
            minimum = paper_minimum(design, vin, peak)
            key = f"{tag}.{spread_name(spread)}"
            results += [
                (f"{key}.ipk_ma", peak * 1e3),
                (f"{key}.il_at_zero_ma", at_zero * 1e3),
                (f"{key}.il_at_zero_integrated_ma", at_zero_integrated * 1e3),
                (f"{key}.il_at_zero_lossy_ma", at_zero_lossy * 1e3),
                (f"{key}.ratio", closed / inductance),
                (f"{key}.paper_l_min_nh", "none" if minimum is None else minimum * 1e9),
            ]

    # tables over VIN and L
    rows = corner_rows(design, vins, SPREADS)
    for spread in SPREADS:
        results.append((f"table.{spread_name(spread)}.inductance_uh", design.inductance * (1 + spread) * 1e6))
    columns = (
        ("ipk_ma", "ipk", False, 1e3),
        ("ipk_lossy_ma", "ipk", True, 1e3),
        ("nmos_on_ns", "nmos_on", False, 1e9),
        ("nmos_on_lossy_ns", "nmos_on", True, 1e9),
        ("slew_v_per_ns", "slew", False, 1e-9),
        ("fall_ns", "fall", False, 1e9),
        ("fall_lossy_ns", "fall", True, 1e9),
        ("charge_lossy_nc", "charge", True, 1e9),
        ("rate_400_lossy_khz", "rate_400", True, 1e-3),
    )
    for label, key, losses, scale in columns:
        for row in rows:
            if row["losses"] == losses:
                results.append((f"table.v{row['vin']:g}.{spread_name(row['spread'])}.{label}", row[key] * scale))

    for row in rows:
        if not row["losses"]:
            integrated = ring_integrated(lossless, row["vin"], row["ipk"], row["inductance"])[0]
            differences.append(abs(integrated / row["fall"] - 1))
    disagreement = float(np.max(differences))
    linear = max(abs(row["fall_linear"] / row["fall"] - 1) for row in rows if not row["losses"])
    results += [("check.integrated_against_closed_ppm", disagreement * 1e6),
                ("check.fall_linear_against_resonance_pct", linear * 100)]
    if not disagreement <= AGREEMENT:
        failures.append(f"integrated and closed-form ring disagree by {disagreement * 1e6:.0f} ppm")

    # bounds on the actual inductance
    lower, upper = [], []
    for condition in LOWER_BOUNDS + UPPER_BOUNDS:
        is_lower = condition in LOWER_BOUNDS
        value = tightest([bound(design, vin, condition) for vin in vins], is_lower)
        (lower if is_lower else upper).append(value)
        results.append((f"bound.{condition}_uh", "none" if value is None else value * 1e6))
    zvs = tightest([zvs_limit(design, vin) for vin in vins], False)
    upper.append(zvs)
    results.append(("bound.zvs_uh", zvs * 1e6))
    low, high = window(lower, upper)
    tolerance = design.tolerance
    results += [
        ("bound.low_uh", low * 1e6),
        ("bound.high_uh", high * 1e6),
        ("bound.nominal_min_uh", low / (1 - tolerance) * 1e6),
        ("bound.nominal_max_uh", high / (1 + tolerance) * 1e6),
    ]

    # the chosen part at its tolerance
    judged = corner_rows(design, vins, (-tolerance, 0.0, tolerance))
    worst = (
        ("ipk_min", "ma", "ipk", "lowest", 1e3),
        ("ipk_max", "ma", "ipk", "highest", 1e3),
        ("nmos_on_min", "ns", "nmos_on", "lowest", 1e9),
        ("nmos_on_max", "ns", "nmos_on", "highest", 1e9),
        ("slew_max", "v_per_ns", "slew", "highest", 1e-9),
        ("fall_min", "ns", "fall", "lowest", 1e9),
        ("fall_max", "ns", "fall", "highest", 1e9),
        ("pulse_max", "ns", "pulse", "highest", 1e9),
        ("rate_400_max", "khz", "rate_400", "highest", 1e-3),
        ("charge_min", "nc", "charge", "lowest", 1e9),
        ("charge_max", "nc", "charge", "highest", 1e9),
        ("vx_on_max", "mv", "vx_on", "highest", 1e3),
        ("il_off_max", "ua", "il_off", "highest", 1e6),
        ("zvs_ratio_min", "", "zvs_ratio", "lowest", 1.0),
        ("dcr_loss_max", "pct", "dcr_loss", "highest", 100.0),
    )
    for label, unit, key, pick, scale in worst:
        value, row = extreme(judged, key, pick)
        name = f"chosen.{label}_{unit}" if unit else f"chosen.{label}"
        results += [(name, value * scale), (f"chosen.{label}_at", where(row))]
    fastest, _ = extreme(judged, "il_at_zero", "highest")
    slew_limit = (VX_ON_BUDGET - VX_OFFSET) / (DEAD_STEP + SAMPLING_SKEW)
    results.append(("chosen.cx_min_pf", fastest / slew_limit * 1e12))
    for row in judged:
        failures += [f"{where(row)}: {message}" for _, message in judge(row)]
    results += [
        ("chosen.inductance_uh", design.inductance * 1e6),
        ("chosen.dcr_ohm", design.dcr),
        ("chosen.tolerance_pct", tolerance * 100),
        ("chosen.within_limits", int(not failures)),
    ]

    return report(results, failures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
