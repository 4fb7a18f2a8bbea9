#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# hand_delay.py -- hand calculation of an inverter delay against the bench
# ---------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from bfd.cellbench import EDGE  # noqa: E402
from bfd.measure import MeasureError, header_supply, write_text_report  # noqa: E402

MODELS  = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}
FIELDS  = ("id", "cgg", "cgdo", "capbd")
LOADS   = 3
RAMP_PS = 0.8 * EDGE * 1e3     # 10 to 90 % of the ideal source's linear edge


# ---------------------------------------------------------------------------
# The extracted inverter
# ---------------------------------------------------------------------------

def header_lines(run_deck: Path) -> list[str]:
    """The sign-off's header lines at the top of a deck bench's run deck."""
    lines = []
    for line in run_deck.read_text().splitlines()[1:]:
        if not line.startswith((".param", ".include", ".option", ".temp", ".lib")):
            break
        if "cells.spice" not in line:
            lines.append(line)
    if not any(line.startswith(".include") for line in lines):
        raise MeasureError(f"{run_deck}: no model includes at its top")
    return lines


def extracted_inverter(cells_netlist: Path) -> list[str]:
    text = cells_netlist.read_text()
    match = re.search(r"^\.subckt bfd_inv .*?^\.ends", text, re.S | re.M)
    if not match:
        raise MeasureError(f"{cells_netlist}: no bfd_inv")
    return match.group(0).splitlines()


def wiring_ff(lines: list[str], net: str) -> float:
    """Capacitance of every piece of a port net of the extracted bfd_inv, in fF."""
    piece = re.compile(rf"^{net}(__\S*)?$")
    total = 0.0
    for line in lines:
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        if piece.match(fields[1]) or piece.match(fields[2]):
            total += 1e15 * float(fields[3])
    if total <= 0:
        raise MeasureError(f"bfd_inv: no capacitance on {net}")
    return total


def path_ohm(lines: list[str], start: str, end: str) -> float:
    """Resistance of the cheapest path of wiring resistors from start to end."""
    graph: dict[str, list[tuple[str, float]]] = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper().startswith("R"):
            value = float(fields[3])
            graph.setdefault(fields[1], []).append((fields[2], value))
            graph.setdefault(fields[2], []).append((fields[1], value))
    best = {start: 0.0}
    waiting = [start]
    while waiting:
        node = min(waiting, key=best.get)
        waiting.remove(node)
        for other, value in graph.get(node, []):
            if best[node] + value < best.get(other, float("inf")):
                best[other] = best[node] + value
                waiting.append(other)
    if end not in best:
        raise MeasureError(f"bfd_inv: no wiring path from {start} to {end}")
    return best[end]


def inverter_devices(lines: list[str]) -> dict[str, dict]:
    """Size, junctions and the wiring to the drain and source of each device."""
    devices = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X"):
            continue
        drain, _, source = fields[1:4]
        kind = "nmos" if fields[5] == MODELS["nmos"] else "pmos"
        rail = "vss" if kind == "nmos" else "vdd"
        devices[kind] = {"size": " ".join(fields[6:]),
                         "drain_ohm": path_ohm(lines, "y", drain),
                         "source_ohm": path_ohm(lines, rail, source)}
    if sorted(devices) != ["nmos", "pmos"]:
        raise MeasureError("bfd_inv: not one NMOS and one PMOS")
    return devices


# ---------------------------------------------------------------------------
# Operating points of the inverter's devices
# ---------------------------------------------------------------------------

def operating_deck(header: list[str], supply: float, devices: dict[str, dict]) -> str:
    """Each device at Vgs = VDD with Vds = VDD and VDD/2, and with the gate
    off, with its extracted junctions and its extracted source resistance."""
    lines = ["* hand delay -- operating points of the inverter's devices", *header,
             f"Vdd vdd 0 {supply}"]
    for kind in ("nmos", "pmos"):
        device = devices[kind]
        rail = "0" if kind == "nmos" else "vdd"
        for label, gate, drain in (("on_full", supply, supply), ("on_half", supply, supply / 2),
                                   ("off_half", 0.0, supply / 2)):
            name = f"{kind}_{label}"
            vg = gate if kind == "nmos" else supply - gate
            vd = drain if kind == "nmos" else supply - drain
            lines += [f"Vg_{name} g_{name} 0 {vg}", f"Vd_{name} d_{name} 0 {vd}",
                      f"Rs_{name} s_{name} {rail} {device['source_ohm']:.3f}",
                      f"X{name} d_{name} g_{name} s_{name} {rail} {MODELS[kind]} "
                      f"{device['size']}"]
    probes = [f"@m.x{kind}_{label}.m{MODELS[kind]}[{field}]"
              for kind in ("nmos", "pmos") for label in ("on_full", "on_half", "off_half")
              for field in FIELDS]
    lines += [".control", "op", *[f"print {probe}" for probe in probes], ".endc", ".end", ""]
    return "\n".join(lines)


def run_operating_points(header: list[str], supply: float,
                         devices: dict[str, dict]) -> dict[str, float]:
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "op.sp"
        deck.write_text(operating_deck(header, supply, devices))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                timeout=300)
    if result.returncode:
        raise MeasureError(f"ngspice failed: {result.stderr[-400:]}")
    values = {}
    for match in re.finditer(r"@m\.x(\w+?)\.m\w+\[(\w+)\]\s*=\s*([-+0-9.eE]+)", result.stdout):
        values[f"{match.group(1)}.{match.group(2)}"] = float(match.group(3))
    if len(values) != 6 * len(FIELDS):
        raise MeasureError(f"ngspice printed {len(values)} of {6 * len(FIELDS)} "
                           "operating-point values")
    return values


# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------

def hand_delays(values: dict[str, float], devices: dict[str, dict], wire_in: float,
                wire_out: float, supply: float) -> dict[str, float]:
    """Delays of the inverter with three inverters of load.

    A step gives C_L VDD / 2 over the mean of the on-currents at VDD and
    VDD/2, with the extracted source resistance in the operating point, plus
    0.69 of the drain's wiring resistance times C_L. The source's ramp is
    added as the root sum with half its 10 to 90 % time."""
    def gate_ff(kind: str) -> float:
        return 0.5e15 * (values[f"{kind}_on_half.cgg"] + values[f"{kind}_off_half.cgg"])

    # Drain overlaps see the full swing at both ends, so the driver's count
    # twice, and each load's once more as its own output swings back
    overlap = 1e15 * (values["nmos_on_half.cgdo"] + values["pmos_on_half.cgdo"])
    junction = 1e15 * (values["nmos_off_half.capbd"] + values["pmos_off_half.capbd"])
    load_in = gate_ff("nmos") + gate_ff("pmos") + overlap + wire_in
    load = LOADS * load_in + 2 * overlap + junction + wire_out
    figures = {"load_ff": load, "junction_ff": junction}
    for kind, edge in (("nmos", "fall"), ("pmos", "rise")):
        current = 0.5 * (abs(values[f"{kind}_on_full.id"]) + abs(values[f"{kind}_on_half.id"]))
        wiring = 0.69 * devices[kind]["drain_ohm"] * load * 1e-3
        step = 1e12 * load * 1e-15 * 0.5 * supply / current + wiring
        figures[f"current_{kind}_ua"] = 1e6 * current
        figures[f"{edge}_step_ps"] = step
        figures[f"{edge}_ps"] = (step ** 2 + (0.5 * RAMP_PS) ** 2) ** 0.5
    return figures


def main() -> int:
    parser = argparse.ArgumentParser(description="hand calculation of an inverter delay against the bench")
    parser.add_argument("run", type=Path, help="run folder of the cells bench at one corner")
    parser.add_argument("report", type=Path)
    args = parser.parse_args()
    try:
        supply = header_supply(args.run / "run.sp")
        header = header_lines(args.run / "run.sp")
        inverter = extracted_inverter(args.run / "cells.spice")
        devices = inverter_devices(inverter)
        values = run_operating_points(header, supply, devices)
        wire_in, wire_out = wiring_ff(inverter, "a"), wiring_ff(inverter, "y")
        hand = hand_delays(values, devices, wire_in, wire_out, supply)
        printed = (args.run / "post.log").read_text()
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"hand_delay: {error}", file=sys.stderr)
        return 1
    match = re.search(r"^inv_step_ps = ([0-9.]+)", printed, re.M)
    worst = max(hand["fall_ps"], hand["rise_ps"])
    lines = [f"Inverter with {LOADS} inverters of load, driven by an ideal source, hand "
             "calculation against the cells bench",
             f"run folder {args.run}, supply {supply} V",
             f"  wiring: gate {wire_in:.3f} fF, output {wire_out:.3f} fF; drain junctions "
             f"{hand['junction_ff']:.3f} fF; load {hand['load_ff']:.3f} fF",
             f"  wiring resistance: NMOS drain {devices['nmos']['drain_ohm']:.0f} ohm, source "
             f"{devices['nmos']['source_ohm']:.0f} ohm; PMOS drain "
             f"{devices['pmos']['drain_ohm']:.0f} ohm, source "
             f"{devices['pmos']['source_ohm']:.0f} ohm",
             f"  mean on-current: NMOS {hand['current_nmos_ua']:.1f} uA, "
             f"PMOS {hand['current_pmos_ua']:.1f} uA",
             f"  hand, step input: fall {hand['fall_step_ps']:.1f} ps, "
             f"rise {hand['rise_step_ps']:.1f} ps",
             f"  hand, with the source's {RAMP_PS:.0f} ps ramp: fall {hand['fall_ps']:.1f} ps, "
             f"rise {hand['rise_ps']:.1f} ps, worst {worst:.1f} ps"]
    if not match:
        lines.append("  bench: no inv_step_ps in the run folder's post.log")
        write_text_report(args.report, lines)
        return 1
    bench = float(match.group(1))
    lines.append(f"  bench (inv_step_ps): worst {bench:.1f} ps, bench over hand "
                 f"{bench / worst:.3f}")
    write_text_report(args.report, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
