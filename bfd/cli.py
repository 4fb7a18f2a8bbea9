# ---------------------------------------------------------------------------
# cli.py -- bfd command line: views and count model
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import sys
import tempfile
from pathlib import Path

from bfd.layout.cell import LayoutError
from bfd.model import closed_forms as closed
from bfd.model.counts import (COUNTER_BITS, ModelError, bit_p1, circuit_counts,
                              count_statistics, reference_counts)
from bfd.model.reference import DEFAULT_CIRCUIT_SAMPLES, DEFAULT_SAMPLES, compare, format_report
from bfd.spec import SpecError, load_spec

GENERATOR     = "bfd build"
POINT_SAMPLES = 100_000


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

def design_for(spec):
    from bfd.cells.osc import OscDesign
    from bfd.cells.ring import RingDesign
    return OscDesign(ring=RingDesign(stages=spec.ring.stages))


def logic_builders(kit):
    from bfd.cells.logic import CELLS, LogicBuilder
    return [LogicBuilder(kit, name) for name in CELLS]


def build(spec_path: str, out_root: str = "build") -> Path:
    """Write every view of every cell; nothing is written on an error."""
    from bfd.cells.osc import OscBuilder
    from bfd.kits import load_kit
    from bfd.views.gds import write_gds
    from bfd.views.lef import lef_text
    from bfd.views.spice import spice_text
    from bfd.views.verilog import verilog_text
    from bfd.cells.logic import BEHAVIOUR
    from bfd.cellbench import deck_text as cell_deck_text

    spec = load_spec(spec_path)
    kit = load_kit(spec.kit)
    osc = OscBuilder(kit, design_for(spec))
    cells = [osc.build()]
    placement = {"bfd_osc": osc.placement}
    for builder in logic_builders(kit):
        cells.append(builder.build())
        placement[builder.cell.name] = builder.placement()

    out = Path(out_root) / spec.kit
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out) as staging:
        staged = Path(staging)
        for cell in cells:
            (staged / f"{cell.name}.spice").write_text(spice_text(cell, GENERATOR))
            (staged / f"{cell.name}.lef").write_text(lef_text(cell, GENERATOR))
            write_gds(cell, staged / f"{cell.name}.gds")
            if cell.name in BEHAVIOUR:
                (staged / f"{cell.name}.v").write_text(
                    verilog_text(cell, BEHAVIOUR[cell.name], GENERATOR))
            (staged / f"{cell.name}.placement.json").write_text(
                json.dumps(placement[cell.name], indent=1, sort_keys=True) + "\n")
        (staged / "cells_bench.sp").write_text(cell_deck_text(GENERATOR))
        for item in sorted(staged.iterdir()):
            item.replace(out / item.name)
    return out


# ---------------------------------------------------------------------------
# Count model
# ---------------------------------------------------------------------------

def point_text(delta_mu: float, sigma: float, samples: int, circuit_samples: int,
               seed: int) -> str:
    """Count statistics of one operating point from both streams."""
    streams = {"equation 2": reference_counts(delta_mu, sigma, samples, seed),
               "circuit": circuit_counts(delta_mu, sigma, circuit_samples, seed)}
    spread = closed.sigma_g(delta_mu, sigma)
    bits = range(COUNTER_BITS - 1, -1, -1)
    lines = [f"Operating point: delta_mu = {delta_mu:g}, sigma = {sigma:g}, "
             f"{samples} counts of equation 2 and {circuit_samples} of the circuit, seed {seed}",
             f"  Closed forms: 1/delta_mu = {1 / delta_mu:.3f}, sigma_G = {spread:.4f}, "
             f"6 sigma_G = {6 * spread:.3f}, unbiased bits (equation 12) = "
             f"{closed.unbiased_bits(spread)}",
             f"  {'Stream':<12}{'Mean':>10}{'sigma_G':>10}{'6 sigma_G':>11}"
             + "".join(f"{'b' + str(bit):>8}" for bit in bits)]
    for name, counts in streams.items():
        stats = count_statistics(counts)
        lines.append(f"  {name:<12}{stats.mean:>10.3f}{stats.sigma_g:>10.4f}"
                     f"{stats.six_sigma_g:>11.3f}"
                     + "".join(f"{bit_p1(counts, bit):>8.4f}" for bit in bits))
    return "\n".join(lines) + "\n"


def model_text(args) -> str:
    if (args.delta_mu is None) != (args.sigma is None):
        raise ModelError("--delta-mu and --sigma go together")
    if args.delta_mu is not None:
        samples = POINT_SAMPLES if args.samples is None else args.samples
        circuit = samples if args.circuit_samples is None else args.circuit_samples
        return point_text(args.delta_mu, args.sigma, samples, circuit, args.seed)
    samples = DEFAULT_SAMPLES if args.samples is None else args.samples
    circuit = DEFAULT_CIRCUIT_SAMPLES if args.circuit_samples is None else args.circuit_samples
    return format_report(compare(samples, circuit, args.seed))


# ---------------------------------------------------------------------------
# Entry point
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="bfd")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the views of a specification")
    command.add_argument("spec")
    command.add_argument("--out", default="build")
    command = commands.add_parser("model", help="compare the count model with the reference, "
                                                "or give the statistics of one point")
    command.add_argument("--samples", type=int)
    command.add_argument("--circuit-samples", type=int)
    command.add_argument("--seed", type=int, default=1)
    command.add_argument("--delta-mu", type=float)
    command.add_argument("--sigma", type=float)
    args = parser.parse_args(argv)

    try:
        if args.command == "model":
            sys.stdout.write(model_text(args))
            return 0
        out = build(args.spec, args.out)
    except (SpecError, LayoutError, ModelError) as error:
        print(f"bfd: {error}", file=sys.stderr)
        return 2
    print(f"bfd: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
