#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# supply_filter.py -- resistor and decoupling of bfd_osc against hand values
# ---------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[2]
SIGNOFF   = ROOT / "build" / "signoff"
DRAWN     = ROOT / "build" / "sky130" / "bfd_osc.spice"
EXTRACTED = ROOT / "build" / "extracted" / "bfd_osc.spice"
HEADER    = SIGNOFF / "bfd_sky130" / "spec" / "pex" / "tt" / "header.spice"
SPICEINIT = SIGNOFF / "bfd_sky130" / "spice" / ".spiceinit"
WORK      = Path(tempfile.gettempdir()) / "bfd_supply_filter"

sys.path.insert(0, str(ROOT))
from bfd.cells.osc import OscDesign  # noqa: E402

# Hand values at the typical corner
OXIDE_NM      = 4.148      # nfet_01v8 gate oxide
SHEET_POLY    = 48.2       # ohm per square, generic poly resistor
EPSILON_OXIDE = 3.9 * 8.854e-12

LOW_HZ  = 1e6              # reactance of the decoupling dominates
HIGH_HZ = 2e9              # near the ring's 15th harmonic


# ---------------------------------------------------------------------------
# One netlist: impedance into vdd with both rings stopped
# ---------------------------------------------------------------------------

def impedance(netlist: Path, name: str) -> dict[str, complex]:
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    text = netlist.read_text()
    deck = HEADER.read_text() + f"""
.include {folder / 'dut.spice'}
Vsup   vdd  0  dc {{vdd}} ac 1
Xdut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 osc_a osc_b vdd 0 bfd_osc
.control
set num_threads = 1
ac lin 1 {LOW_HZ:g} {LOW_HZ:g}
let z = -1 / i(Vsup)
print real(z) imag(z)
ac lin 1 {HIGH_HZ:g} {HIGH_HZ:g}
let z = -1 / i(Vsup)
print real(z) imag(z)
.endc
.end
"""
    (folder / "dut.spice").write_text(text)
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                         text=True)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    parts = {"real": [], "imag": []}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in ("real(z)", "imag(z)"):
            parts[words[0][:4]].append(float(words[2]))
    if len(parts["real"]) != 2 or len(parts["imag"]) != 2:
        raise RuntimeError(f"{folder}: expected two printed impedances")
    values = [complex(re, im) for re, im in zip(parts["real"], parts["imag"])]
    return {"low": values[0], "high": values[1]}


def main() -> int:
    for needed in (DRAWN, EXTRACTED, HEADER, SPICEINIT):
        if not needed.exists():
            print(f"supply_filter: {needed} is missing; build and run "
                  f"'make reduced' and 'signoff run signoff/bfd_sky130.toml' first",
                  file=sys.stderr)
            return 1
    design = OscDesign()
    rows = design.decap_rows

    # hand values
    from bfd.kits import load_kit
    from bfd.cells.osc import build_osc
    cell = build_osc(load_kit("sky130"), design)
    gates_um2 = sum(d.w_nm * d.l_nm for d in cell.devices
                    if d.gate == "vdd_a" and d.drain == d.source == "vss") / 1e6
    oxide = EPSILON_OXIDE / (OXIDE_NM * 1e-9) * 1e3               # fF per um2
    hand_c = oxide * gates_um2 / 1e3                               # pF
    hand_r = SHEET_POLY * design.resistor_l / design.resistor_w

    print("Supply filter of one ring of bfd_osc at tt, 1.8 V, both rings stopped")
    print(f"Hand values: {rows} rows, {gates_um2:.1f} um2 of gate, Cox {oxide:.2f} fF/um2, "
          f"C = {hand_c:.2f} pF (oxide only), R = {hand_r:.2f} ohm (body only)")
    print(f"{'netlist':<11}{'C at 1 MHz (pF)':>17}{'Re Z at 1 MHz':>15}"
          f"{'Re Z at 2 GHz':>15}{'|Z| at 2 GHz':>14}")
    for name, netlist in (("drawn", DRAWN), ("extracted", EXTRACTED)):
        z = impedance(netlist, name)
        # two rings in parallel seen from the vdd pin
        capacitance = -1 / (2 * math.pi * LOW_HZ * z["low"].imag) / 2 * 1e12
        print(f"{name:<11}{capacitance:>17.2f}{2 * z['low'].real:>15.2f}"
              f"{2 * z['high'].real:>15.2f}{2 * abs(z['high']):>14.2f}")
    print("Impedances are per ring: twice the value seen at the vdd pin, where both "
          "filters stand in parallel.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
