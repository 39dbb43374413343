# ==============================================================================
# balun_bench.py
# ngspice runner for the bench balun tests
# ==============================================================================
"""Runs the bench balun in ngspice and compares what it does with its relations.

vd = vp - vn, vc = (vp + vn)/2, id = (ip - in)/2, ic = ip + in, where ip and in flow out of the circuit under
test into the balun, and id and ic flow out of the balun's d and c. Any ngspice error, any missing vector and
any unparsed line is an error here, never a pass."""

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BALUN = ROOT / "benches" / "balun.spice"
NAMES = ("vp", "vn", "ivd", "ivc")


class BenchError(RuntimeError):
    """ngspice did not give every figure that the check needs."""


def deck(balun_text, vd, vc, rp, rn):
    """Drive d and c with sources; load p and n with resistors to ground; print the four figures."""
    return f"""* bench balun check
{balun_text}
vd d 0 {vd}
vc c 0 {vc}
xb d c p n kaht_balun
rp p 0 {rp}
rn n 0 {rn}
.control
op
let vp = v(p)
let vn = v(n)
let ivd = -i(vd)
let ivc = -i(vc)
print vp vn ivd ivc
.endc
.end
"""


def run(balun_text, vd, vc, rp, rn):
    """The figures of one run, as {name: value}. ivd and ivc are the currents that the sources deliver."""
    if not shutil.which("ngspice"):
        raise BenchError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "balun.cir"
        path.write_text(deck(balun_text, vd, vc, rp, rn))
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=60)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|singular|no such vector|not found", text):
        raise BenchError(f"ngspice failed:\n{text[-2000:]}")
    values = {}
    for name in NAMES:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"{name} was not printed once:\n{text[-2000:]}")
        values[name] = float(found[0])
    return values


def expected(vd, vc, rp, rn):
    """What an ideal balun gives: the port voltages, then the currents that d and c must deliver."""
    vp, vn = vc + vd / 2, vc - vd / 2
    # The loads draw vp/rp and vn/rn out of p and n, so the circuit under test (the loads) takes current from
    # the balun: ip = -vp/rp flows out of the loads into the balun.
    ip, i_n = -vp / rp, -vn / rn
    id_out, ic_out = (ip - i_n) / 2, ip + i_n
    # The sources at d and c deliver the opposite of what flows out of the balun into them.
    return {"vp": vp, "vn": vn, "ivd": -id_out, "ivc": -ic_out}


def misses(balun_text, vd, vc, rp, rn, tolerance=1e-6):
    """The figures that differ from the relations, as text lines; empty when the balun is right."""
    got, want = run(balun_text, vd, vc, rp, rn), expected(vd, vc, rp, rn)
    return [f"{name}: got {got[name]:.9g}, want {want[name]:.9g}" for name in NAMES
            if abs(got[name] - want[name]) > tolerance * max(1.0, abs(want[name])) + 1e-12]
