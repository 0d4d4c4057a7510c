import math
import sys
from dataclasses import dataclass, fields, replace

import numpy as np

STARTUP, IDLE, WAKING, BURST = "startup", "idle", "waking", "burst"
STEP_RULES = ("every", "first")


def check_numbers(record):
    """Every field of a dataclass RECORD is a finite number and not negative."""
    for item in fields(record):
        value = getattr(record, item.name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{item.name} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ValueError(f"{item.name} is not finite: {value!r}")
        if value < 0:
            raise ValueError(f"{item.name} is negative: {value!r}")


@dataclass(frozen=True)
class Converter:
    vin: float = 1.5
    inductance: float = 10e-6
    dcr: float = 0.5
    cout: float = 0.47e-6
    esr: float = 0.01
    load: float = 400.0
    ton: float = 300e-9
    ron_pmos: float = 1.0
    ron_nmos: float = 1.0
    clk_period: float = 1e-6
    vl: float = 0.796
    vh: float = 0.804
    cx: float = 12e-12
    td: float = 2e-9
    off_fixed: float = 200e-9
    off_step: float = 2e-9
    off_bits: int = 6
    diode_drop: float = 0.65

    def __post_init__(self):
        check_numbers(self)
        for name in ("vin", "inductance", "cout", "load", "ton", "clk_period", "cx", "td", "off_step"):
            if getattr(self, name) == 0:
                raise ValueError(f"{name} is zero")
        if not 0 < self.vl <= self.vh < self.vin:
            raise ValueError(f"thresholds out of order: vl {self.vl}, vh {self.vh}, vin {self.vin}")
        if not isinstance(self.off_bits, int) or not 1 <= self.off_bits <= 12:
            raise ValueError(f"off_bits must be a whole number from 1 to 12: {self.off_bits!r}")
        if self.ton + self.off_time(self.off_codes - 1) >= self.clk_period:
            raise ValueError("the longest pulse does not fit in a CLK period")

    @property
    def off_codes(self):
        return 2 ** self.off_bits

    def off_time(self, code):
        return self.off_fixed + code * self.off_step

    def turn_off_threshold(self, vout):
        # the current at which VX, sampled TD after the NMOS opens, reads zero
        omega = 1 / math.sqrt(self.inductance * self.cx)
        impedance = math.sqrt(self.inductance / self.cx)
        return vout * math.tan(omega * self.td / 2) / impedance

    def vx_at_sample(self, vout, current):
        omega = 1 / math.sqrt(self.inductance * self.cx)
        impedance = math.sqrt(self.inductance / self.cx)
        angle = omega * self.td
        return vout - (vout + current * self.ron_nmos) * math.cos(angle) - current * impedance * math.sin(angle)


@dataclass(frozen=True)
class Controller:
    off_start: int = 32
    startup: bool = False
    startup_every: int = 4
    startup_limit: int | None = None
    wake_cycles: int = 1
    step_rule: str = "every"

    def check(self, converter):
        if not isinstance(self.off_start, int) or not 0 <= self.off_start < converter.off_codes:
            raise ValueError(f"off_start must be a code from 0 to {converter.off_codes - 1}: {self.off_start!r}")
        if not isinstance(self.startup_every, int) or self.startup_every < 1:
            raise ValueError(f"startup_every must be a positive whole number: {self.startup_every!r}")
        if self.startup_limit is not None and (not isinstance(self.startup_limit, int) or self.startup_limit < 1):
            raise ValueError(f"startup_limit must be a positive whole number: {self.startup_limit!r}")
        if not isinstance(self.wake_cycles, int) or self.wake_cycles < 0:
            raise ValueError(f"wake_cycles must be a whole number: {self.wake_cycles!r}")
        if self.step_rule not in STEP_RULES:
            raise ValueError(f"step_rule must be one of {', '.join(STEP_RULES)}: {self.step_rule!r}")


def expm(matrix):
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, math.ceil(math.log2(norm)) + 1) if norm > 0.5 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


class Phase:
    """Linear network of one switch state, with the state (inductor current, capacitor voltage, charge)."""

    def __init__(self, converter, source, resistance):
        c = converter
        share = 1 / (1 + c.esr / c.load)
        self.rate = np.zeros((4, 4))
        self.rate[0, 0] = -(resistance + share * c.esr) / c.inductance
        self.rate[0, 1] = -share / c.inductance
        self.rate[0, 3] = source / c.inductance
        self.rate[1, 0] = (1 - share * c.esr / c.load) / c.cout
        self.rate[1, 1] = -share / (c.load * c.cout)
        self.rate[2, 0] = 1.0
        self.cache = {}

    def transition(self, duration, keep=False):
        if keep and duration in self.cache:
            return self.cache[duration]
        step = expm(self.rate * duration)
        if keep:
            self.cache[duration] = step
        return step

    def advance(self, state, duration, keep=False):
        return self.transition(duration, keep) @ state

    def slope(self, state):
        return (self.rate @ state)[0]


class Simulation:
    def __init__(self, converter, controller):
        controller.check(converter)
        self.converter = converter
        self.controller = controller
        c = converter
        self.share = 1 / (1 + c.esr / c.load)
        self.pmos = Phase(c, c.vin, c.ron_pmos + c.dcr)
        self.nmos = Phase(c, 0.0, c.ron_nmos + c.dcr)
        self.diode = Phase(c, -c.diode_drop, c.dcr)
        self.state = np.array([0.0, 0.0, 0.0, 1.0])

    def vout(self, state=None):
        state = self.state if state is None else state
        return self.share * (state[1] + self.converter.esr * state[0])

    def drain(self, available):
        """Run the NMOS body diode until the current stops or the time runs out; return the time used."""
        if self.state[0] <= 0 or available <= 0:
            return 0.0
        end = self.diode.advance(self.state, available)
        if end[0] > 0:
            self.state = end
            return available

        low, high = 0.0, available
        estimate = min(available, self.state[0] / -self.diode.slope(self.state))
        for _ in range(60):
            trial = self.diode.advance(self.state, estimate)
            if abs(trial[0]) < 1e-12 or high - low < 1e-13:
                break
            if trial[0] > 0:
                low = estimate
            else:
                high = estimate
            slope = self.diode.slope(trial)
            newton = estimate - trial[0] / slope if slope < 0 else low
            estimate = newton if low < newton < high else (low + high) / 2
        self.state = self.diode.advance(self.state, estimate)
        self.state[0] = 0.0
        return estimate

    def rest(self, duration):
        if duration <= 0:
            return
        c = self.converter
        if self.state[0] != 0:
            raise RuntimeError("rest with current in the inductor")
        self.state[1] *= math.exp(-duration / ((c.load + c.esr) * c.cout))

    def run(self, cycles, vout_start=0.0):
        c, k = self.converter, self.controller
        self.state = np.array([0.0, vout_start, 0.0, 1.0])
        code = k.off_start
        mode = STARTUP if k.startup else IDLE
        wake_left = 0
        burst = -1
        position = 0
        startup_exit = None
        startup_exit_by_count = False
        pulses = []
        edge_vout = np.zeros(cycles)
        low = np.zeros(cycles)
        high = np.zeros(cycles)
        modes = []

        for cycle in range(cycles):
            vout = self.vout()
            edge_vout[cycle] = vout
            fire = False

            if mode == STARTUP:
                if vout > c.vl:
                    mode, startup_exit = IDLE, cycle
                elif k.startup_limit is not None and cycle >= k.startup_limit:
                    mode, startup_exit, startup_exit_by_count = IDLE, cycle, True
                elif cycle % k.startup_every == 0:
                    fire = True

            if mode == IDLE and vout < c.vl:
                burst += 1
                position = 0
                if k.wake_cycles == 0:
                    mode, fire = BURST, True
                else:
                    mode, wake_left = WAKING, k.wake_cycles
            elif mode == WAKING:
                wake_left -= 1
                if wake_left == 0:
                    mode, fire = BURST, True
            elif mode == BURST:
                if vout < c.vh:
                    fire = True
                    position += 1
                else:
                    mode = IDLE
            modes.append(mode)

            seen = [vout]
            elapsed = 0.0
            if fire:
                in_startup = mode == STARTUP
                charge_start = self.state[2]
                self.state = self.pmos.advance(self.state, c.ton, keep=True)
                peak = self.state[0]
                seen.append(self.vout())
                on_time = c.off_time(code)
                self.state = self.nmos.advance(self.state, on_time, keep=True)
                elapsed = c.ton + on_time
                turn_off = self.state[0]
                vout_off = self.vout()
                seen.append(vout_off)
                positive = c.vx_at_sample(vout_off, turn_off) < 0
                if turn_off > 0:
                    elapsed += self.drain(c.clk_period - elapsed)
                else:
                    # reverse current rings out through CX and the damping switch and is dropped, which is
                    # negligible for the few hundred microamperes of a settled loop
                    self.state[0] = 0.0
                seen.append(self.vout())
                pulses.append((cycle, in_startup, burst, position, vout, peak, turn_off, code,
                               positive, self.state[2] - charge_start, on_time))
                steps = not in_startup and (k.step_rule == "every" or position == 0)
                if steps:
                    code = min(code + 1, c.off_codes - 1) if positive else max(code - 1, 0)
            elif self.state[0] > 0:
                elapsed = self.drain(c.clk_period)
                seen.append(self.vout())

            if self.state[0] == 0:
                self.rest(c.clk_period - elapsed)
            seen.append(self.vout())
            low[cycle], high[cycle] = min(seen), max(seen)

        names = ("cycle", "startup", "burst", "position", "vout_start", "peak", "turn_off", "code",
                 "positive", "charge", "on_time")
        table = {name: np.array([row[index] for row in pulses]) for index, name in enumerate(names)}
        return Record(c, table, edge_vout, low, high, modes, startup_exit, startup_exit_by_count)


@dataclass
class Record:
    converter: Converter
    pulses: dict
    edge_vout: np.ndarray
    low: np.ndarray
    high: np.ndarray
    modes: list
    startup_exit: int | None
    startup_exit_by_count: bool

    def window(self, first_cycle):
        keep = self.pulses["cycle"] >= first_cycle
        return {name: values[keep] for name, values in self.pulses.items()}


def overrides(items, record=None):
    """Fields of the dataclass RECORD, the Converter unless given, from name=value strings."""
    record = record or Converter
    kinds = {item.name: type(item.default) for item in fields(record)}
    found = {}
    for item in items:
        name, equals, text = item.partition("=")
        name = name.strip()
        if not equals or not text.strip():
            raise ValueError(f"expected name=value: {item!r}")
        if name not in kinds:
            raise ValueError(f"no {record.__name__.lower()} value called {name!r}")
        try:
            found[name] = kinds[name](text.strip())
        except ValueError:
            raise ValueError(f"{name}: not a number: {text!r}") from None
    return found


def report(results, failures):
    """Print the figures {key value} and the failures of a study, and return its exit status."""
    for key, value in results:
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    for failure in failures:
        print(f"fail: {failure}", file=sys.stderr)
    return 1 if failures else 0


def single_pulse(converter, vout, on_time=None):
    """One pulse from a held output voltage, for hand checks: peak current, turn-off current, charge."""
    held = replace(converter, cout=1.0, esr=0.0)
    simulation = Simulation(held, Controller())
    simulation.state = np.array([0.0, vout, 0.0, 1.0])
    state = simulation.pmos.advance(simulation.state, held.ton)
    peak = state[0]
    on_time = held.off_time(held.off_codes // 2) if on_time is None else on_time
    state = simulation.nmos.advance(state, on_time)
    turn_off = state[0]
    simulation.state = state
    if turn_off > 0:
        simulation.drain(held.clk_period)
    return {"peak": peak, "turn_off": turn_off, "charge": simulation.state[2]}
