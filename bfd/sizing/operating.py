# ---------------------------------------------------------------------------
# operating.py -- currents and charges of one ring node
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from bfd.cells.ring import RingDesign, build_ring
from bfd.kits import Kit, load_kit
from bfd.layout.cell import Device
from bfd.views.spice import microns, square_microns

NGSPICE       = "ngspice"
POINTS        = 37            # sweep points from 0 to VDD, both ends included
FREQUENCY_HZ  = 1e6           # of the small-signal analysis at each point

# Model library of each kit, under the kit's folder
MODEL_LIBRARIES = {
    "sky130": "libs.tech/combined/sky130.lib.spice",
}

# The sign-off runs ngspice with these settings in its .spiceinit
SPICEINIT = {
    "sky130": ["set ngbehavior=hsa", "set ng_nomodcheck"],
}


class SizingError(ValueError):
    """An operating point or figure that cannot be found."""


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


CORNERS = {
    "tt":      Corner("tt",      "tt", 1.80,  27),
    "ss_cold": Corner("ss_cold", "ss", 1.62, -40),
    "ff_hot":  Corner("ff_hot",  "ff", 1.98, 125),
}


def corner_named(name: str) -> Corner:
    if name not in CORNERS:
        raise SizingError(f"unknown corner '{name}'; known corners: {', '.join(CORNERS)}")
    return CORNERS[name]


# ---------------------------------------------------------------------------
# Devices of one inverter-driven node, taken from the drawn ring
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class NodeDevices:
    node:     str
    previous: str                   # input of the driving stage
    next:     str                   # output of the loading stage
    driver:   list[Device]
    load:     list[Device]
    sites:    list[Device]


def node_devices(kit: Kit, design: RingDesign) -> NodeDevices:
    """Driving stage, loading stage and trim sites of the middle node.

    Every node but the NAND2's output and input is driven and loaded by
    inverters and carries the same number of trim sites."""
    cell = build_ring(kit, design)
    node = f"n{(design.stages + 1) // 2}"
    driver = [d for d in cell.devices if node in (d.drain, d.source) and d.gate != node]
    gated = [d for d in cell.devices if d.gate == node]
    load = [d for d in gated if d.drain != d.source]
    sites = [d for d in gated if d.drain == d.source]

    previous = {d.gate for d in driver}
    following = {net for d in load for net in (d.drain, d.source)} - {"vdd", "vss"}
    kinds = {"nmos", "pmos"}
    if (len(previous) != 1 or len(following) != 1 or {d.kind for d in driver} != kinds
            or {d.kind for d in load} != kinds):
        raise SizingError(f"ring node {node} is not driven and loaded by one inverter each")
    if len(sites) != design.sites_per_node or {d.kind for d in sites} != {"nmos"}:
        raise SizingError(f"ring node {node} holds {len(sites)} trim sites, "
                          f"not {design.sites_per_node}")
    return NodeDevices(node, previous.pop(), following.pop(), driver, load, sites)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def instance(name: str, device: Device, nets: dict[str, str], model: str) -> str:
    try:
        drain, gate, source, body = (nets[net] for net in
                                     (device.drain, device.gate, device.source, device.body))
    except KeyError as error:
        raise SizingError(f"device {device.name} reaches net {error} outside its circuit") from None
    return (f"X{name}_{device.name} {drain} {gate} {source} {body} {model} "
            f"w={microns(device.w_nm)} l={microns(device.l_nm)} "
            f"ad={square_microns(device.ad_nm2)} as={square_microns(device.as_nm2)} "
            f"pd={microns(device.pd_nm)} ps={microns(device.ps_nm)}")


def sweep_voltages(vdd: float) -> list[float]:
    return [vdd * k / (POINTS - 1) for k in range(POINTS)]


def deck_text(kit: Kit, devices: NodeDevices, corner: Corner) -> str:
    """Operating-point deck of one node at one corner.

    Each circuit holds the node's devices of one kind on a node of its own,
    so that one source current gives each charge. The driving stage's input
    and the loading stage's output move opposite to the node, from the state
    before a transition to the state after it."""
    library = kit.pdk_dir / MODEL_LIBRARIES[kit.name]
    model = kit.devices
    vdd = corner.vdd
    rails = {"vss": "0", "vdd": "rail"}
    node, unit = devices.node, devices.sites[0]
    circuits = {
        "load":  ({**rails, node: "load_node", devices.next: "load_out"}, devices.load),
        "drive": ({**rails, node: "drive_node", devices.previous: "drive_in"}, devices.driver),
        "low":   ({**rails, node: "low_gate", unit.drain: "low_line"}, [unit]),
        "high":  ({**rails, node: "high_gate", unit.drain: "0"}, [unit]),
        "on_n":  ({**rails, node: "on_n", devices.previous: "on_n"},
                  [d for d in devices.driver if d.kind == "nmos"]),
        "on_p":  ({**rails, node: "on_p", devices.previous: "on_p"},
                  [d for d in devices.driver if d.kind == "pmos"]),
    }
    lines = [f"* sizing -- operating point of ring node {node} at {corner.name}",
             f".lib {library} {corner.process}",
             f".temp {corner.temp:g}",
             "",
             "* supplies and sweep sources",
             f"Vrail      rail        0  {vdd:g}",
             f"Vload      load_node   0  dc 0      ac 1",
             f"Vload_out  load_out    0  dc {vdd:g}  ac 1 180",
             f"Vdrive     drive_node  0  dc 0      ac 1",
             f"Vdrive_in  drive_in    0  dc {vdd:g}  ac 1 180",
             f"Vlow       low_gate    0  dc 0      ac 1",
             f"Vlow_line  low_line    0  {vdd:g}",
             f"Vhigh      high_gate   0  dc 0      ac 1",
             f"Von_n      on_n        0  {vdd:g}",
             f"Von_p      on_p        0  0",
             ""]
    for name, (nets, chosen) in circuits.items():
        lines.append(f"* {name}")
        lines += [instance(name, device, nets, model[device.kind]) for device in chosen]
    lines += ["", ".control", "set num_threads = 1", "op",
              "let nmos = -von_n#branch", "let pmos = von_p#branch",
              'echo "sizing current $&nmos $&pmos"', "destroy all"]
    omega = 2 * math.pi * FREQUENCY_HZ
    for v in sweep_voltages(vdd):
        for source in ("vload", "vdrive", "vlow", "vhigh"):
            lines.append(f"alter {source} dc = {v:.6f}")
        for source in ("vload_out", "vdrive_in"):
            lines.append(f"alter {source} dc = {vdd - v:.6f}")
        lines.append(f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}")
        for source in ("vload", "vdrive", "vlow", "vhigh"):
            lines.append(f"let c_{source} = -imag({source}#branch) / {omega:.12e}")
        lines.append(f'echo "sizing point {v:.6f} $&c_vload $&c_vdrive $&c_vlow $&c_vhigh"')
        lines.append("destroy all")
    lines += ['echo "sizing done"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Run and read
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class OperatingPoint:
    corner:            Corner
    nmos_current:      float      # A, driving NMOS at VGS = VDS = VDD
    pmos_current:      float      # A, driving PMOS at VGS = VDS = -VDD
    gate_capacitance:  float      # F, loading stage over the full swing
    drain_capacitance: float      # F, driving stage over the full swing
    unit_low:          float      # F, one trim unit, line at VDD
    unit_high:         float      # F, one trim unit, line at 0
    sites:             int        # trim sites on the node


def _number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"ngspice printed {text!r} for {what}") from None
    if not math.isfinite(value):
        raise SizingError(f"ngspice printed {text!r} for {what}")
    return value


def read_output(text: str, corner: Corner, sites: int) -> OperatingPoint:
    """Operating point from the echo lines of one run; any gap raises."""
    currents = re.findall(r"^sizing current(.*)$", text, re.M)
    points = re.findall(r"^sizing point(.*)$", text, re.M)
    if len(currents) != 1:
        raise SizingError(f"ngspice printed {len(currents)} current lines, expected 1")
    if not re.search(r"^sizing done\s*$", text, re.M):
        raise SizingError("ngspice stopped before the end of the sweep")
    fields = currents[0].split()
    if len(fields) != 2:
        raise SizingError(f"current line {currents[0].strip()!r} does not hold two values")
    nmos, pmos = (_number(field, "an on-current") for field in fields)
    if nmos <= 0 or pmos <= 0:
        raise SizingError(f"on-currents {nmos:g} and {pmos:g} A are not both positive")

    planned = sweep_voltages(corner.vdd)
    if len(points) != len(planned):
        raise SizingError(f"ngspice printed {len(points)} sweep points, expected {len(planned)}")
    rows = []
    for line, v in zip(points, planned):
        fields = line.split()
        if len(fields) != 5:
            raise SizingError(f"sweep line {line.strip()!r} does not hold five values")
        row = [_number(field, "a sweep point") for field in fields]
        if abs(row[0] - v) > 1e-5:
            raise SizingError(f"sweep point at {row[0]:g} V, expected {v:.6f} V")
        rows.append(row)

    # mean capacitance over the swing, from the charge by trapezoids
    charges = []
    for column in range(1, 5):
        charge = sum((b[0] - a[0]) * (a[column] + b[column]) / 2 for a, b in zip(rows, rows[1:]))
        if not charge > 0:
            raise SizingError(f"charge of column {column} is {charge:g} C, not positive")
        charges.append(charge / corner.vdd)
    gate, drain, low, high = charges
    return OperatingPoint(corner, nmos, pmos, gate, drain, low, high, sites)


def run_ngspice(deck: str, folder: Path, spiceinit: list[str]) -> str:
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    (folder / "sizing.sp").write_text(deck)
    try:
        run = subprocess.run([NGSPICE, "-b", "sizing.sp"], cwd=folder, capture_output=True,
                             text=True)
    except FileNotFoundError:
        raise SizingError(f"ngspice not found as {NGSPICE!r}") from None
    (folder / "sizing.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise SizingError(f"ngspice exited with {run.returncode}: {run.stderr.strip()[-400:]}")
    return run.stdout


def operating_point(kit_name: str, corner: Corner | str, design: RingDesign | None = None,
                    folder: Path | None = None) -> OperatingPoint:
    """Currents and charges of the middle ring node at one corner."""
    kit = load_kit(kit_name)
    if kit.name not in MODEL_LIBRARIES:
        raise SizingError(f"kit {kit.name} has no model library for the sizer")
    library = kit.pdk_dir / MODEL_LIBRARIES[kit.name]
    if not library.is_file():
        raise SizingError(f"kit {kit.name}: model library not found at {library}")
    corner = corner_named(corner) if isinstance(corner, str) else corner
    sections = re.findall(r"^\.lib\s+(\S+)\s*$", library.read_text(errors="replace"), re.M)
    if corner.process not in sections:
        raise SizingError(f"process '{corner.process}' is not a section of {library}")

    design = design or RingDesign()
    devices = node_devices(kit, design)
    deck = deck_text(kit, devices, corner)
    if folder is not None:
        folder.mkdir(parents=True, exist_ok=True)
        text = run_ngspice(deck, folder, SPICEINIT[kit.name])
    else:
        with tempfile.TemporaryDirectory(prefix="bfd_sizing_") as scratch:
            text = run_ngspice(deck, Path(scratch), SPICEINIT[kit.name])
    return read_output(text, corner, len(devices.sites))
