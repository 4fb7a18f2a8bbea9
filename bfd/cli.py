# ---------------------------------------------------------------------------
# cli.py -- bfd command line: build a specification's views
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import sys
import tempfile
from pathlib import Path

from bfd.layout.cell import LayoutError
from bfd.spec import SpecError, load_spec

GENERATOR = "bfd build"


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

def design_for(spec):
    from bfd.cells.ring import RingDesign
    return RingDesign(stages=spec.ring.stages)


def build(spec_path: str, out_root: str = "build") -> Path:
    """Write every view of every cell; nothing is written on an error."""
    from bfd.cells.ring import RingBuilder
    from bfd.kits import load_kit
    from bfd.views.gds import write_gds
    from bfd.views.lef import lef_text
    from bfd.views.spice import spice_text

    spec = load_spec(spec_path)
    kit = load_kit(spec.kit)
    ring = RingBuilder(kit, design_for(spec))
    cells = [ring.build()]
    placement = {"bfd_ring": {"unit": "nm", "drain_x": ring.drain_x, "gate_x": ring.gate_x,
                              "levels": ring.levels}}

    out = Path(out_root) / spec.kit
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out) as staging:
        staged = Path(staging)
        for cell in cells:
            (staged / f"{cell.name}.spice").write_text(spice_text(cell, GENERATOR))
            (staged / f"{cell.name}.lef").write_text(lef_text(cell, GENERATOR))
            write_gds(cell, staged / f"{cell.name}.gds")
            (staged / f"{cell.name}.placement.json").write_text(
                json.dumps(placement[cell.name], indent=1, sort_keys=True) + "\n")
        for item in sorted(staged.iterdir()):
            item.replace(out / item.name)
    return out


# ---------------------------------------------------------------------------
# Entry point
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="bfd")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the views of a specification")
    command.add_argument("spec")
    command.add_argument("--out", default="build")
    args = parser.parse_args(argv)

    try:
        out = build(args.spec, args.out)
    except (SpecError, LayoutError) as error:
        print(f"bfd: {error}", file=sys.stderr)
        return 2
    print(f"bfd: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
