import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from checks import check, finish

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "build" / "signoff" / "buck"
LOG = SIGNOFF / "spec" / "lock" / "tt" / "post.log"
NETLIST = SIGNOFF / "netlists" / "ton_line.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
TOLERANCE = 0.05
FIGURE = re.compile(r"^(lock_code|lock_ton_ns) = (\S+)$", re.M)
DELAY = re.compile(r"^ton_line_delay (\S+)$", re.M)


class Refused(Exception):
    pass


def lock_figures(text):
    """The settled code and the replica's delay in ns that the lock bench's post step printed"""
    found = dict(FIGURE.findall(text))
    if set(found) != {"lock_code", "lock_ton_ns"}:
        raise Refused(f"the lock's log lacks {sorted({'lock_code', 'lock_ton_ns'} - set(found))}")
    try:
        code = int(found["lock_code"])
        delay = float(found["lock_ton_ns"])
    except ValueError:
        raise Refused(f"the lock's figures do not parse: {found}") from None
    if not 0 <= code <= 255 or not delay > 0:
        raise Refused(f"the lock's figures are out of range: code {code}, {delay} ns")
    return code, delay


def agree(lock_ns, line_ns):
    """Whether the TON line's delay lies within the tolerance of the replica's"""
    return abs(line_ns - lock_ns) <= TOLERANCE * lock_ns


def line_delay(netlist, code, folder):
    """The extracted TON line's delay in ns at BIAS CODE, at tt"""
    if not netlist.is_file():
        raise Refused(f"{netlist} is missing")
    bits = " ".join("ONE" if code >> bit & 1 else "ZERO" for bit in range(8))
    deck = folder / "ton_line.sp"
    deck.write_text(f"""ton_line at the lock's settled code
.lib {KIT} tt
.include {netlist}
vdd VDD 0 1.5
vss VSS 0 0
vone ONE 0 1.5
vzero ZERO 0 0
vin IN 0 pwl(0 0 2u 0 2.0002u 1.5)
xdut IN OUT {bits} ONE VDD VSS ton_line
cout OUT 0 5f
.control
set num_threads=1
option reltol=1e-4 trtol=1
tran 1n 2.6u 0 20n
meas tran delay trig v(IN) val=0.75 rise=1 targ v(OUT) val=0.75 rise=1
echo ton_line_delay $&delay
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    found = DELAY.search(result.stdout)
    if not found:
        raise Refused("ngspice printed no delay for the TON line")
    return 1e9 * float(found.group(1))


def refused(call):
    try:
        call()
    except Refused as error:
        return str(error)
    return None


# the comparison
check("equal delays", agree(300.0, 300.0), "300 ns and 300 ns")
check("just inside", agree(300.0, 314.9), "314.9 ns against 300 ns")
check("just past, longer", not agree(300.0, 315.1), "315.1 ns against 300 ns")
check("just past, shorter", not agree(300.0, 284.9), "284.9 ns against 300 ns")
check("twice as long", not agree(300.0, 600.0), "600 ns against 300 ns")
check("half as long", not agree(600.0, 300.0), "300 ns against 600 ns")

# the lock's figures
check("figures read", lock_figures("lock_code = 57\nlock_ton_ns = 299.5\n") == (57, 299.5), "code 57, 299.5 ns")
check("no code", refused(lambda: lock_figures("lock_ton_ns = 299.5\n")) is not None, "refused")
check("garbled code", refused(lambda: lock_figures("lock_code = 5x7\nlock_ton_ns = 299.5\n")) is not None,
      "refused")
check("code out of range", refused(lambda: lock_figures("lock_code = 300\nlock_ton_ns = 299.5\n")) is not None,
      "refused")
check("missing netlist", refused(lambda: line_delay(Path("/nonexistent/ton_line.spice"), 57, Path("."))) is not None,
      "refused")

# The lock bench's settled delay at tt against a second simulation, the
# extracted TON line at the same code.
if "--cases" not in sys.argv:
    problem = None
    try:
        if not LOG.is_file():
            raise Refused(f"{LOG} is missing: run the sign-off first")
        code, lock_ns = lock_figures(LOG.read_text())
        line_ns = line_delay(NETLIST, code, Path(tempfile.mkdtemp(prefix="lock_compare.")))
        check("lock against the TON line at tt", agree(lock_ns, line_ns),
              f"BIAS {code}: replica {lock_ns:.2f} ns, TON line {line_ns:.2f} ns, "
              f"{100 * (line_ns - lock_ns) / lock_ns:+.2f} %")
    except Refused as error:
        check("lock against the TON line at tt", False, str(error))

finish()
