# ---------------------------------------------------------------------------
# reduce.py -- reduced RC netlist from Magic's extraction
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Defaults of the reduction
LEVERAGE        = 1e-2        # largest leverage of a dropped segment
ROUNDS          = 2           # drop and eliminate passes
MAX_FILL        = 0           # edges a node elimination may add
MAX_CHANGE      = 0.15        # largest relative change of a kept resistance


class ReduceError(ValueError):
    """A netlist that the reduction cannot read or keep equivalent."""


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@dataclass
class Netlist:
    name:       str
    ports:      list[str]
    devices:    list[str]                   # X lines as read
    device_nodes: set[str]
    resistors:  list[tuple[str, str, float]]
    capacitors: list[tuple[str, str, float]]


def spice_value(text: str, where: str) -> float:
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    lowered = text.lower()
    scale = 1.0
    for suffix in sorted(suffixes, key=len, reverse=True):
        if lowered.endswith(suffix) and lowered[:-len(suffix)]:
            try:
                float(lowered[:-len(suffix)])
            except ValueError:
                continue
            lowered, scale = lowered[:-len(suffix)], suffixes[suffix]
            break
    try:
        value = float(lowered) * scale
    except ValueError:
        raise ReduceError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReduceError(f"{where}: '{text}' is not finite")
    return value


def device_nodes(fields: list[str], where: str) -> list[str]:
    """Nodes of an X line: every token before the model name."""
    positional = [token for token in fields[1:] if "=" not in token]
    if len(positional) < 3:
        raise ReduceError(f"{where}: a device needs two nodes and a model")
    return positional[:-1]


def read_netlist(path: str | Path) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise ReduceError(f"{path}: no such netlist")
    return read_netlist_text(path.read_text(), str(path))


def read_netlist_text(text: str, path: str) -> Netlist:
    lines = text.splitlines()

    name = None
    ports: list[str] = []
    devices: list[str] = []
    nodes: set[str] = set()
    resistors: list[tuple[str, str, float]] = []
    capacitors: list[tuple[str, str, float]] = []
    ended = False

    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head.startswith("*"):
            continue
        if ended:
            raise ReduceError(f"{where}: text after .ends")
        if head == ".subckt":
            if name is not None:
                raise ReduceError(f"{where}: a second .subckt")
            if len(fields) < 2:
                raise ReduceError(f"{where}: .subckt without a name")
            name, ports = fields[1], fields[2:]
            continue
        if name is None:
            raise ReduceError(f"{where}: element before .subckt")
        if head == ".ends":
            ended = True
            continue
        if head.startswith("x"):
            nodes.update(device_nodes(fields, where))
            devices.append(line.strip())
        elif head.startswith("r") or head.startswith("c"):
            if len(fields) != 4:
                raise ReduceError(f"{where}: expected 'NAME NODE NODE VALUE'")
            value = spice_value(fields[3], where)
            if value <= 0:
                raise ReduceError(f"{where}: value {fields[3]} is not positive")
            (resistors if head.startswith("r") else capacitors).append(
                (fields[1], fields[2], value))
        else:
            raise ReduceError(f"{where}: unexpected line '{line.strip()}'")

    if name is None:
        raise ReduceError(f"{path}: no .subckt")
    if not ended:
        raise ReduceError(f"{path}: no .ends")
    if not devices:
        raise ReduceError(f"{path}: no devices")
    return Netlist(name, ports, devices, nodes, resistors, capacitors)


# ---------------------------------------------------------------------------
# Resistor networks
# ---------------------------------------------------------------------------

@dataclass
class Network:
    """Conductances between nodes, parallel pieces summed."""
    edges: dict[frozenset, float] = field(default_factory=dict)
    neighbours: dict[str, set[str]] = field(default_factory=lambda: defaultdict(set))

    def add(self, first: str, second: str, conductance: float) -> None:
        if first == second:
            return
        key = frozenset((first, second))
        self.edges[key] = self.edges.get(key, 0.0) + conductance
        self.neighbours[first].add(second)
        self.neighbours[second].add(first)

    def remove_edge(self, first: str, second: str) -> float:
        conductance = self.edges.pop(frozenset((first, second)))
        self.neighbours[first].discard(second)
        self.neighbours[second].discard(first)
        return conductance

    def remove_node(self, node: str) -> dict[str, float]:
        """Drop a node and return the conductance to each neighbour."""
        links = {other: self.remove_edge(node, other) for other in list(self.neighbours[node])}
        del self.neighbours[node]
        return links

    def components(self) -> list[list[str]]:
        seen: set[str] = set()
        groups = []
        for start in sorted(self.neighbours):
            if start in seen:
                continue
            stack, group = [start], []
            seen.add(start)
            while stack:
                node = stack.pop()
                group.append(node)
                for other in self.neighbours[node]:
                    if other not in seen:
                        seen.add(other)
                        stack.append(other)
            groups.append(sorted(group))
        return groups


# ---------------------------------------------------------------------------
# Reduction steps
# ---------------------------------------------------------------------------

def impedances(network: Network, nodes: list[str], ground: str) -> np.ndarray:
    """Inverse of the Laplacian of nodes with ground held at zero."""
    index = {node: place for place, node in enumerate(nodes)}
    size = len(nodes)
    laplacian = np.zeros((size, size))
    for key, conductance in network.edges.items():
        first, second = sorted(key)
        if first not in index:
            continue
        i, j = index[first], index[second]
        laplacian[i, i] += conductance
        laplacian[j, j] += conductance
        laplacian[i, j] -= conductance
        laplacian[j, i] -= conductance
    others = [place for place in range(size) if place != index[ground]]
    impedance = np.zeros((size, size))
    impedance[np.ix_(others, others)] = np.linalg.inv(laplacian[np.ix_(others, others)])
    return impedance


def node_conductance(network: Network, node: str) -> float:
    return sum(network.edges[frozenset((node, other))] for other in network.neighbours[node])


def leverages(network: Network, group: list[str]) -> dict[frozenset, float]:
    """Conductance times effective resistance of every edge of one group."""
    ground = max(group, key=lambda node: (node_conductance(network, node), node))
    impedance = impedances(network, group, ground)
    index = {node: place for place, node in enumerate(group)}
    result = {}
    for key, conductance in network.edges.items():
        first, second = sorted(key)
        if first not in index:
            continue
        i, j = index[first], index[second]
        resistance = impedance[i, i] + impedance[j, j] - 2 * impedance[i, j]
        result[key] = min(1.0, max(0.0, conductance * resistance))
    return result


def kept_resistances(network: Network, group: list[str], kept: set[str],
                     ground: str) -> tuple[list[str], np.ndarray]:
    """Effective resistance between every two kept nodes of one group."""
    nodes = [node for node in group if network.neighbours.get(node)]
    impedance = impedances(network, nodes, ground)
    names = sorted(node for node in nodes if node in kept)
    places = [nodes.index(node) for node in names]
    block = impedance[np.ix_(places, places)]
    diagonal = np.diag(block)
    return names, diagonal[:, None] + diagonal[None, :] - 2 * block


def resistance_change(before: Network, after: Network, kept: set[str]) -> float:
    """Largest relative change of a resistance between two kept nodes of a net."""
    worst = 0.0
    for group in before.components():
        anchors = [node for node in group if node in kept]
        if len(anchors) < 2:
            continue
        ground = max(anchors, key=lambda node: (node_conductance(before, node), node))
        names, original = kept_resistances(before, group, kept, ground)
        names_after, reduced = kept_resistances(after, group, kept, ground)
        if names != names_after:
            raise ReduceError(f"the reduction lost kept nodes of the net of {ground}")
        mask = ~np.eye(len(names), dtype=bool)
        change = np.abs(reduced[mask] - original[mask]) / original[mask]
        worst = max(worst, float(change.max()))
    return worst


def sparsify(network: Network, limit: float) -> int:
    """Drop every segment that carries at most limit of the current between its ends."""
    dropped = 0
    for group in network.components():
        if len(group) < 3:
            continue
        for key, leverage in sorted(leverages(network, group).items(),
                                    key=lambda item: sorted(item[0])):
            if leverage <= limit:
                network.remove_edge(*sorted(key))
                dropped += 1
    return dropped


def eliminate(network: Network, kept: set[str], max_fill: int) -> int:
    """Exact elimination of free nodes whose star-mesh adds few edges."""
    eliminated = 0
    changed = True
    while changed:
        changed = False
        for node in sorted(network.neighbours):
            if node in kept or node not in network.neighbours:
                continue
            others = sorted(network.neighbours[node])
            degree = len(others)
            missing = sum(1 for i, first in enumerate(others) for second in others[i + 1:]
                          if second not in network.neighbours[first])
            if missing - degree > max_fill:
                continue
            links = network.remove_node(node)
            total = sum(links.values())
            for i, first in enumerate(others):
                for second in others[i + 1:]:
                    network.add(first, second, links[first] * links[second] / total)
            eliminated += 1
            changed = True
    return eliminated


# ---------------------------------------------------------------------------
# Whole netlist
# ---------------------------------------------------------------------------

@dataclass
class Reduction:
    resistors_in:  int
    resistors_out: int
    nodes_in:      int
    nodes_out:     int
    dropped:       int
    eliminated:    int
    change:        float
    text:          str


def reduce_netlist(netlist: Netlist, limit: float = LEVERAGE, rounds: int = ROUNDS,
                   max_fill: int = MAX_FILL) -> Reduction:
    network = Network()
    original = Network()
    for first, second, resistance in netlist.resistors:
        network.add(first, second, 1.0 / resistance)
        original.add(first, second, 1.0 / resistance)
    nodes_in = len(network.neighbours)
    groups_in = len(network.components())

    kept = set(netlist.ports) | netlist.device_nodes
    kept |= {node for first, second, _ in netlist.capacitors for node in (first, second)}

    dropped = eliminated = 0
    for _ in range(rounds):
        dropped += sparsify(network, limit) if limit > 0 else 0
        eliminated += eliminate(network, kept, max_fill)

    # A dropped segment has leverage below one, so no net may fall apart
    if len(network.components()) != groups_in:
        raise ReduceError("the reduction split a net")
    change = resistance_change(original, network, kept)
    if not change <= MAX_CHANGE:
        raise ReduceError(f"a resistance between kept nodes changed by {change:.2%}, "
                          f"more than {MAX_CHANGE:.0%}")

    text = write_netlist(netlist, network)
    return Reduction(len(netlist.resistors), len(network.edges), nodes_in,
                     len([node for node in network.neighbours if network.neighbours[node]]),
                     dropped, eliminated, change, text)


def write_netlist(netlist: Netlist, network: Network) -> str:
    lines = [f"* {netlist.name}, reduced by bfd.pex.reduce from Magic's extraction",
             f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    lines += netlist.devices
    for number, key in enumerate(sorted(network.edges, key=sorted)):
        first, second = sorted(key)
        lines.append(f"Rr{number} {first} {second} {1.0 / network.edges[key]:.6g}")
    for number, (first, second, value) in enumerate(netlist.capacitors):
        lines.append(f"Cr{number} {first} {second} {value:.6g}")
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Entry point
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m bfd.pex.reduce",
                                     description="Reduce Magic's RC netlist of a cell")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--leverage", type=float, default=LEVERAGE)
    parser.add_argument("--rounds", type=int, default=ROUNDS)
    parser.add_argument("--max-fill", type=int, default=MAX_FILL)
    args = parser.parse_args(argv)
    try:
        result = reduce_netlist(read_netlist(args.source), args.leverage, args.rounds,
                                args.max_fill)
    except ReduceError as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    Path(args.target).write_text(result.text)
    print(f"reduce: {result.resistors_in} -> {result.resistors_out} resistors, "
          f"{result.nodes_in} -> {result.nodes_out} nodes; {result.dropped} dropped, "
          f"{result.eliminated} eliminated; resistances between kept nodes "
          f"within {result.change:.3%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
