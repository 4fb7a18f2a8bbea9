#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# supply_paths.py -- wiring resistance of ring A's supplies, extracted
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT    = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "extracted" / "bfd_osc.spice"

# Ends of a path that are groups of terminals are joined by a conductance
# far above any of the network's, which stands for a short
SHORT = 1e6


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def read(path: Path) -> tuple[dict[str, list], list[list[str]]]:
    """Resistors by the net of their first node, and every X line."""
    resistors: dict[str, list] = {}
    devices = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("R") and len(words) >= 4:
            net = words[1].split("__")[0]
            resistors.setdefault(net, []).append((words[1], words[2], float(words[3])))
        elif words[0].startswith("X"):
            devices.append(words)
    return resistors, devices


def resistance(network: list, sources: list[str], sinks: list[str]) -> float:
    """Resistance between two groups of nodes, each group shorted."""
    nodes = sorted({a for a, _, _ in network} | {b for _, b, _ in network}
                   | set(sources) | set(sinks))
    index = {node: k for k, node in enumerate(nodes)}
    size = len(nodes) + 1
    hub = len(nodes)
    g = np.zeros((size, size))
    for a, b, ohm in network:
        i, j = index[a], index[b]
        g[i, i] += 1 / ohm
        g[j, j] += 1 / ohm
        g[i, j] -= 1 / ohm
        g[j, i] -= 1 / ohm
    for node in sources:
        i = index[node]
        g[i, i] += SHORT
        g[hub, hub] += SHORT
        g[i, hub] -= SHORT
        g[hub, i] -= SHORT
    keep = [k for k in range(size) if k == hub or nodes[k] not in set(sinks)]
    current = np.zeros(len(keep))
    current[keep.index(hub)] = 1.0
    return float(np.linalg.solve(g[np.ix_(keep, keep)], current)[keep.index(hub)])


def terminals(devices: list[list[str]], model: str, gate_net: str, pins: tuple[int, ...],
              net: str) -> list[str]:
    return [words[k] for words in devices if model in words[5] and
            words[2].startswith(gate_net) for k in pins if words[k].startswith(net)]


# ---------------------------------------------------------------------------
# Entry point
# ---------------------------------------------------------------------------

def main() -> int:
    parser = argparse.ArgumentParser(description="wiring resistance of ring A's supplies")
    parser.add_argument("netlist", nargs="?", type=Path, default=NETLIST)
    args = parser.parse_args()
    if not args.netlist.is_file():
        print(f"supply_paths: {args.netlist} is missing; run signoff's pex check first",
              file=sys.stderr)
        return 1
    resistors, devices = read(args.netlist)

    vdd = resistors.get("vdd_a", [])
    filter_end = [w[k] for w in devices if "res_generic_po" in " ".join(w)
                  for k in (1, 2) if w[k].startswith("vdd_a")]
    cap_gates = [w[2] for w in devices if "nfet" in w[5] and w[2].startswith("vdd_a")]
    ring_sources = [w[k] for w in devices if "pfet" in w[5] for k in (1, 3)
                    if w[k].startswith("vdd_a")]
    vss = resistors.get("vss", [])
    ring_ground = terminals(devices, "nfet", "a_", (1, 3), "vss")
    cap_ground = terminals(devices, "nfet", "vdd_a", (1, 3), "vss")
    if len(filter_end) != 1 or not (cap_gates and ring_sources and ring_ground and cap_ground):
        print("supply_paths: the netlist lacks ring A's resistor, decoupling or stages",
              file=sys.stderr)
        return 1

    paths = (
        ("resistor to the decoupling gates",  vdd, filter_end, cap_gates),
        ("resistor to the ring's PMOS",       vdd, filter_end, ring_sources),
        ("decoupling gates to the ring's PMOS", vdd, cap_gates, ring_sources),
        ("ring's NMOS to the decoupling",     vss, ring_ground, cap_ground),
        ("vss pin to the ring's NMOS",        vss, ["vss"], ring_ground),
    )
    print(f"Wiring resistance of ring A's supplies in {args.netlist.name}, "
          f"each group of terminals shorted")
    for title, network, sources, sinks in paths:
        print(f"  {title:<38}{resistance(network, sources, sinks):8.2f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
