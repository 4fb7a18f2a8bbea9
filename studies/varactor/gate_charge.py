#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gate_charge.py -- switched capacitance of NMOS varactor units
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/combined/sky130.lib.spice")
SIZES  = [(0.42, 0.15), (0.42, 0.20), (0.42, 0.22), (0.42, 0.25), (0.42, 0.30), (0.84, 0.15)]
SWING  = 1.8

# The gate is ramped slowly over the full node swing, once with the code line
# low (channel may invert) and once high (held in depletion); the charge drawn
# from the gate source over the ramp divided by the swing is the mean
# capacitance in each state.
DECK = """* varactor gate charge
.lib {models} tt
Vlow  glow  0 pwl(0 0 1u {swing})
Vhigh ghigh 0 pwl(0 0 1u {swing})
Vline line  0 {swing}
Xlow  0    glow  0    0 sky130_fd_pr__nfet_01v8 w={w} l={l}
Xhigh line ghigh line 0 sky130_fd_pr__nfet_01v8 w={w} l={l}
.control
set num_threads = 1
tran 1n 1u
meas tran qlow  integ i(Vlow)  from=0 to=1u
meas tran qhigh integ i(Vhigh) from=0 to=1u
.endc
.end
"""


def measure(w: float, l: float, folder: str) -> tuple[float, float]:
    deck = DECK.format(models=MODELS, swing=SWING, w=w, l=l)
    run = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True,
                         cwd=folder, timeout=300)
    found = dict(re.findall(r"^(qlow|qhigh)\s*=\s*(\S+)", run.stdout, re.M))
    if run.returncode or set(found) != {"qlow", "qhigh"}:
        raise RuntimeError(f"ngspice failed for w={w} l={l}:\n{run.stdout[-2000:]}{run.stderr}")
    return -float(found["qlow"]) / SWING, -float(found["qhigh"]) / SWING


def main() -> int:
    print(f"{'w um':>6} {'l um':>6} {'C low fF':>9} {'C high fF':>10} {'switched fF':>12}")
    with tempfile.TemporaryDirectory() as folder:
        for w, l in SIZES:
            low, high = measure(w, l, folder)
            print(f"{w:6.2f} {l:6.2f} {low * 1e15:9.3f} {high * 1e15:10.3f} "
                  f"{(low - high) * 1e15:12.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
