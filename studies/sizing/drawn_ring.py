# ---------------------------------------------------------------------------
# drawn_ring.py -- ring bench on the drawn bfd_osc netlist
# ---------------------------------------------------------------------------

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bfd.sizing.operating import SPICEINIT, SizingError  # noqa: E402

NETLIST   = ROOT / "views" / "sky130" / "bfd_osc.spice"
DECK      = ROOT / "benches" / "ring.sp"
POST      = ROOT / "benches" / "ring_freq.py"
PDK_ROOT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY   = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
OPTIONS   = "rshunt=1e12 klu"

# Corners of the sign-off: process, supply, temperature, passive corner
CORNERS = {
    "tt":      ("tt", 1.80,  27, None),
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ff_hot":  ("ff", 1.98, 125, "low"),
}


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def model_lines(process: str, passive: str | None) -> list[str]:
    """Model cards of a process section, with the passive corner swapped in.

    The kit pairs its passive corners with typical transistors only, so the
    section is written out with its resistor and capacitor files replaced, as
    the sign-off does."""
    if passive is None:
        return [f".lib {LIBRARY} {process}"]
    text = LIBRARY.read_text()
    match = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match or "res_nom" not in match[1]:
        raise SizingError(f"{LIBRARY}: section {process} names no passive corner")
    body = (match[1].replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
            .replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}"))
    lines = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0] == ".include":
            line = f".include {LIBRARY.parent / words[1].strip(chr(34) + chr(39))}"
        lines.append(line)
    return lines


def deck_text(corner: str) -> str:
    process, vdd, temp, passive = CORNERS[corner]
    bench = DECK.read_text().splitlines()
    return "\n".join([f"* ring bench on the drawn bfd_osc at {corner}",
                      *model_lines(process, passive),
                      f".option seed=1 {OPTIONS}",
                      f".temp {temp}",
                      f".param vdd={vdd}",
                      f".include {NETLIST}",
                      *bench[1:]]) + "\n"


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def run(corner: str, folder: Path) -> dict[str, float]:
    """Frequencies of ring A at codes 0 and 63, in MHz, as the ring bench's
    post script measures them."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT["sky130"]) + "\n")
    (folder / "ring.sp").write_text(deck_text(corner))
    try:
        done = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=folder, capture_output=True,
                              text=True)
    except FileNotFoundError as error:
        raise SizingError(f"drawn ring at {corner}: {error}") from None
    (folder / "ring.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"^\s*(Error|ERROR)\b", done.stdout, re.M):
        raise SizingError(f"drawn ring at {corner}: ngspice failed, see {folder / 'ring.log'}")

    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(CORNERS[corner][1]))
    post = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    values = [float(v) for v in re.findall(r"^freq_mhz = (\S+)$", post.stdout, re.M)]
    if post.returncode or len(values) != 4 or min(values) <= 0:
        raise SizingError(f"drawn ring at {corner}: post script gave {post.stdout!r} "
                          f"{post.stderr!r}")
    return {"code0_mhz": values[0], "code63_mhz": values[2]}


def provenance() -> str:
    """Commit of the committed drawn netlist, and whether it is changed."""
    relative = NETLIST.relative_to(ROOT)
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(relative)], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", str(relative)], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    if not commit:
        raise SizingError(f"{relative} has no commit")
    return f"{relative} of commit {commit}" + (" with local changes" if changed else "")
