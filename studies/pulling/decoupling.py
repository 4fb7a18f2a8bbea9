#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# decoupling.py -- lock range against ring decoupling size at tt
# ---------------------------------------------------------------------------

import argparse
import hashlib
import importlib.util
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[2]
WORK      = ROOT / "build" / "decap"
SIGNOFF   = ROOT / "build" / "signoff"
CONFIG    = ROOT / "signoff" / "bfd_sky130.toml"
SPEC      = ROOT / "specs" / "sky130.toml"
REPORT    = ROOT / "doc" / "runs" / "decoupling_tt.txt"
READINGS  = WORK / "readings.json"
VENV_BIN  = ROOT / ".venv" / "bin"

# One BLAS thread in this process and its children, as the Makefile sets,
# since the machine is shared with the bench runs
os.environ["OPENBLAS_NUM_THREADS"] = "1"
sys.path.insert(0, str(ROOT))

from bfd.cells.osc import OscBuilder, OscDesign  # noqa: E402
from bfd.cells.ring import RingDesign  # noqa: E402
from bfd.cli import GENERATOR  # noqa: E402
from bfd.kits import load_kit  # noqa: E402
from bfd.spec import load_spec  # noqa: E402
from bfd.views.gds import write_gds  # noqa: E402
from bfd.views.lef import lef_text  # noqa: E402
from bfd.views.spice import spice_text  # noqa: E402

CORNER        = "tt"
CELL          = "bfd_osc"
BENCH         = "pulling"
BENCH_COMMAND = ".venv/bin/python benches/pulling.py"
BENCH_MINUTES = 60              # sign-off's own time-out of one bench run
PARALLEL      = 4               # bench runs at once, one ngspice each

# Area budget of bfd_osc, um2
CORE_AREA     = 20_000
LOGIC_AREA    = 6_000
ROUTING_AREA  = 2_000
BUDGET        = CORE_AREA - LOGIC_AREA - ROUTING_AREA

# Gate oxide of nfet_01v8 at tt, from the kit's model card
OXIDE_NM      = 4.148
EPSILON_OXIDE = 3.9 * 8.854e-12                                 # F/m
OXIDE_FF_UM2  = EPSILON_OXIDE / (OXIDE_NM * 1e-9) * 1e3

NOMINAL_ROWS  = OscDesign().decap_rows
DECAP_W_NM    = OscDesign().decap_w
DECAP_L_NM    = OscDesign().decap_l
DECAP_NETS    = ("vdd_a", "vdd_b")
WATCHED       = ("benches/pulling.py", "bfd/pulling.py", "bfd/model/pulled.py",
                 "bfd/measure.py")
HARMONICS     = ("1", "2", "15", "30", "45")


class StudyError(RuntimeError):
    """A step of the study that cannot go on."""


# ---------------------------------------------------------------------------
# Variants of bfd_osc
# ---------------------------------------------------------------------------

def label(rows: int) -> str:
    return "none" if rows == 0 else f"rows{rows}"


def build_variant(rows: int) -> dict:
    """Views of bfd_osc with the given decoupling rows, and its sizes."""
    spec = load_spec(str(SPEC))
    kit = load_kit(spec.kit)
    builder = OscBuilder(kit, OscDesign(ring=RingDesign(stages=spec.ring.stages),
                                        decap_rows=rows))
    cell = builder.build()
    folder = WORK / label(rows)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.spice").write_text(spice_text(cell, GENERATOR))
    (folder / f"{CELL}.lef").write_text(lef_text(cell, GENERATOR))
    write_gds(cell, folder / f"{CELL}.gds")
    (folder / f"{CELL}.placement.json").write_text(
        json.dumps(builder.placement, indent=1, sort_keys=True) + "\n")

    width, height = lef_size(folder / f"{CELL}.lef")
    gates = {net: [d for d in cell.devices
                   if d.kind == "nmos" and d.gate == net and d.w_nm == DECAP_W_NM
                   and d.l_nm == DECAP_L_NM]
             for net in DECAP_NETS}
    if len(gates["vdd_a"]) != len(gates["vdd_b"]):
        raise StudyError(f"{label(rows)}: rings hold {len(gates['vdd_a'])} and "
                         f"{len(gates['vdd_b'])} decoupling gates")
    gate_um2 = sum(d.w_nm * d.l_nm for d in gates["vdd_a"]) / 1e6
    return {"label": label(rows), "rows": rows, "width_um": width, "height_um": height,
            "area_um2": width * height, "devices": len(gates["vdd_a"]),
            "gate_um2": gate_um2, "gate_pf": gate_um2 * OXIDE_FF_UM2 / 1e3}


def lef_size(path: Path) -> tuple[float, float]:
    found = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not found:
        raise StudyError(f"{path}: no SIZE line")
    return float(found.group(1)), float(found.group(2))


def write_config(path: Path, name: str, folder: Path, extracted: Path | None) -> None:
    """A sign-off configuration of one variant, from the block's own; the
    extraction's copy leaves out the extracted key, which signoff extract
    would otherwise ask for."""
    source = tomllib.loads(CONFIG.read_text())
    cell = next(c for c in source["cell"] if c["name"] == CELL)
    paths = {"layout": folder / f"{CELL}.gds", "schematic": folder / f"{CELL}.spice",
             "lef": folder / f"{CELL}.lef"}
    if extracted is not None:
        paths["extracted"] = extracted
    lines = [f"# {name} -- decoupling variant of {CELL}, written by decoupling.py",
             f"include = {json.dumps(source['include'])}",
             f"name    = {json.dumps(name)}",
             "",
             "[spice]"]
    lines += [f"{key} = {json.dumps(value)}" for key, value in source.get("spice", {}).items()]
    lines += ["", "[[cell]]",
              f"name       = {json.dumps(CELL)}"]
    lines += [f"{key:<10} = {json.dumps(str(value.relative_to(ROOT)))}"
              for key, value in paths.items()]
    lines += [f"{key:<10} = {json.dumps(cell[key])}" for key in ("ports", "parasitics")
              if key in cell]
    lines += [f"{key:<10} = {json.dumps(value)}" for key, value in cell.items()
              if key not in ("name", "ports", "parasitics", "extracted", *paths)]
    for other in source["cell"]:
        if other["name"] != CELL:
            lines += ["", "[[cell]]"]
            lines += [f"{key:<6} = {json.dumps(value)}" for key, value in other.items()]
    lines += ["", "[[bench]]",
              f"name    = {json.dumps(BENCH)}",
              f"cell    = {json.dumps(CELL)}",
              f"command = {json.dumps(BENCH_COMMAND)}",
              f"minutes = {BENCH_MINUTES}", ""]
    path.write_text("\n".join(lines))


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def is_decoupling(line: str) -> bool:
    """An nfet_01v8 of the decoupling's size whose gate is a ring's filtered
    vdd net."""
    words = line.split()
    if not words or not words[0].upper().startswith("X") or len(words) < 6:
        return False
    values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    try:
        sized = (float(values.get("w", 0)) * 1e3 == DECAP_W_NM
                 and float(values.get("l", 0)) * 1e3 == DECAP_L_NM)
    except ValueError:
        return False
    return (words[5] == "sky130_fd_pr__nfet_01v8" and sized
            and words[2].split("__")[0] in DECAP_NETS)


def decoupling_count(path: Path) -> dict[str, int]:
    counts = dict.fromkeys(DECAP_NETS, 0)
    for line in path.read_text().splitlines():
        if is_decoupling(line):
            counts[line.split()[2].split("__")[0]] += 1
    return counts


def strip_decoupling(source: Path, target: Path) -> int:
    """Copy of a netlist without its decoupling devices; the wiring stays."""
    lines = source.read_text().splitlines()
    kept, dropped, dropping = [], 0, False
    for line in lines:
        if line.startswith("+") and dropping:
            continue
        dropping = is_decoupling(line)
        if dropping:
            dropped += 1
        else:
            kept.append(line)
    if kept and kept[0].startswith("*"):
        kept.insert(1, f"* without its {dropped} decoupling nfets, by decoupling.py")
    target.write_text("\n".join(kept) + "\n")
    return dropped


# ---------------------------------------------------------------------------
# Processes
# ---------------------------------------------------------------------------

def environment(**extra: str) -> dict:
    # The bench imports NumPy, so the venv's python3 comes first on PATH
    variables = dict(os.environ)
    variables["PATH"] = f"{VENV_BIN}{os.pathsep}{variables.get('PATH', '')}"
    variables.update(extra)
    return variables


def timed(command: list[str], log: Path, variables: dict | None = None) -> dict:
    """Exit code, wall and core seconds of one command run from the root.

    The child is reaped with wait4 so that its own rusage, with that of
    every process under it, is read apart from runs in other threads."""
    clock = time.perf_counter()
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                                   env=variables or environment())
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return {"command": " ".join(command), "code": process.returncode,
            "wall_s": time.perf_counter() - clock,
            "core_s": usage.ru_utime + usage.ru_stime, "log": str(log.relative_to(ROOT))}


def excerpt(path: Path, lines: int = 12) -> list[str]:
    try:
        text = path.read_text(errors="replace").splitlines()
    except OSError:
        return [f"({path} missing)"]
    return [line for line in text if line.strip()][-lines:]


# ---------------------------------------------------------------------------
# Extraction and reduction, one variant after another
# ---------------------------------------------------------------------------

def extract_variant(size: dict) -> dict:
    """Magic's netlist of a variant, copied away, and its reduced form."""
    folder = WORK / size["label"]
    name = f"decap_{size['label']}"
    config = folder / "extract.toml"
    write_config(config, name, folder, None)
    run = timed(["signoff", "extract", str(config.relative_to(ROOT)), CELL],
                folder / "extract.log")
    if run["code"] != 0:
        raise StudyError(f"{size['label']}: signoff extract exited with {run['code']}:\n  "
                         + "\n  ".join(excerpt(folder / "extract.log")))

    # Every extraction also writes build/extracted/bfd_osc.spice, which
    # other work reads, so the copy is taken from the run's own folder
    extracted = folder / f"{CELL}.extracted.spice"
    shutil.copy(SIGNOFF / f"{name}.extract.{CELL}" / "netlists" / f"{CELL}.spice", extracted)
    counts = decoupling_count(extracted)
    if any(count != size["devices"] for count in counts.values()):
        raise StudyError(f"{size['label']}: the extraction holds {counts} decoupling "
                         f"devices, not {size['devices']} a ring")

    reduced = folder / f"{CELL}.reduced.spice"
    reduction = timed([sys.executable, "-m", "bfd.pex.reduce", str(extracted),
                       str(reduced)], folder / "reduce.log")
    if reduction["code"] != 0:
        raise StudyError(f"{size['label']}: reduction exited with {reduction['code']}:\n  "
                         + "\n  ".join(excerpt(folder / "reduce.log")))
    return {"extract": run, "reduce": reduction, "extracted_devices": counts["vdd_a"],
            "reduced_devices": decoupling_count(reduced)["vdd_a"]}


# ---------------------------------------------------------------------------
# Bench runs
# ---------------------------------------------------------------------------

def run_folder(name: str) -> Path:
    return SIGNOFF / f"{name}.sim.{BENCH}" / "spec" / BENCH / CORNER


def bench_result(folder: Path, run: dict, route: str) -> dict:
    readings = folder / "pulling_readings.json"
    result = {"route": route, "run": run, "folder": str(folder.relative_to(ROOT))}
    if (folder / "pilot.sp").exists():
        result["started"] = stamp((folder / "pilot.sp").stat().st_mtime)
    if readings.exists():
        result["readings"] = json.loads(readings.read_text())
    else:
        result["failure"] = excerpt(ROOT / run["log"])
    return result


def signoff_run(size: dict) -> dict:
    """The pulling bench at tt through signoff sim on the reduced netlist."""
    folder = WORK / size["label"]
    name = f"decap_{size['label']}"
    config = folder / "signoff.toml"
    layout = WORK / label(NOMINAL_ROWS) if size["rows"] == 0 else folder
    write_config(config, name, layout, folder / f"{CELL}.reduced.spice")
    run = timed(["signoff", "sim", str(config.relative_to(ROOT)), BENCH, "--corner", CORNER],
                folder / "sim.log")
    return bench_result(run_folder(name), run, "signoff sim")


def direct_run(size: dict, nominal: Future) -> dict:
    """The bench script run directly, with the header and start-up file of
    the nominal size's sign-off run, for a netlist that signoff refuses."""
    nominal.result()
    source = run_folder(f"decap_{label(NOMINAL_ROWS)}")
    userinit = source.parents[2] / "spice"
    for needed in (source / "header.spice", userinit / ".spiceinit"):
        if not needed.exists():
            raise StudyError(f"{needed}: missing; the nominal size's run left no header")
    folder = WORK / size["label"] / "run"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    shutil.copy(source / "header.spice", header)
    supply = next(float(line.split("=", 1)[1]) for line in header.read_text().splitlines()
                  if line.lower().startswith(".param vdd="))
    variables = environment(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{supply:g}",
                            SIGNOFF_CORNER=CORNER, SIGNOFF_HEADER=str(header),
                            SIGNOFF_NETLIST=str(WORK / size["label"] / f"{CELL}.reduced.spice"),
                            SPICE_USERINIT_DIR=str(userinit))
    run = timed(["python3", "benches/pulling.py"], WORK / size["label"] / "bench.log",
                variables)
    return bench_result(folder, run, "benches/pulling.py directly")


def none_run(size: dict, nominal: Future) -> dict:
    result = signoff_run(size)
    if "readings" in result or (ROOT / result["folder"] / "pulling.log").exists():
        return result
    refused = {"run": result["run"], "excerpt": result["failure"]}
    result = direct_run(size, nominal)
    result["refused"] = refused
    return result


def guarded(job, *args) -> dict:
    # Any error of one size is kept as that size's failure, so that the
    # other sizes are still read and saved
    try:
        return job(*args)
    except Exception as error:  # noqa: BLE001
        return {"route": job.__name__, "failure": [f"{type(error).__name__}: {error}"]}


# ---------------------------------------------------------------------------
# Whole study
# ---------------------------------------------------------------------------

def stamp(seconds: float) -> str:
    return time.strftime("%Y-%m-%d %H:%M:%S", time.gmtime(seconds))


def digests() -> dict:
    return {name: hashlib.sha256((ROOT / name).read_bytes()).hexdigest()[:12]
            if (ROOT / name).exists() else None for name in WATCHED}


def changed_at() -> dict:
    return {name: stamp((ROOT / name).stat().st_mtime) if (ROOT / name).exists() else None
            for name in WATCHED}


def untracked() -> list[str]:
    status = subprocess.run(["git", "status", "--porcelain", "--", *WATCHED], cwd=ROOT,
                            capture_output=True, text=True).stdout
    return [line[3:] for line in status.splitlines()]


def head() -> str:
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()


def study() -> dict:
    WORK.mkdir(parents=True, exist_ok=True)
    facts = {"commit": head(),
             "date": time.strftime("%Y-%m-%d"), "corner": CORNER, "budget_um2": BUDGET,
             "oxide_ff_um2": OXIDE_FF_UM2, "changed_files": untracked(),
             "digests_before": digests()}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    clock = time.perf_counter()

    # sizes from 2 rows up to the first past the budget
    sizes, rows = [], 2
    while True:
        size = build_variant(rows)
        if size["area_um2"] > BUDGET:
            facts["past_budget"] = size
            break
        sizes.append(size)
        rows += 2
    if not any(size["rows"] == NOMINAL_ROWS for size in sizes):
        raise StudyError(f"the nominal {NOMINAL_ROWS} rows do not fit {BUDGET} um2")

    # nominal last, so that build/extracted is left as make reduced leaves it
    for size in sorted(sizes, key=lambda s: s["rows"] == NOMINAL_ROWS):
        size.update(extract_variant(size))
        print(f"decoupling: {size['label']} extracted and reduced", flush=True)

    nominal = next(size for size in sizes if size["rows"] == NOMINAL_ROWS)
    none = {key: nominal[key] for key in ("width_um", "height_um", "area_um2")}
    none.update({"label": "none", "rows": 0, "devices": 0, "gate_um2": 0.0, "gate_pf": 0.0})
    (WORK / "none").mkdir(parents=True, exist_ok=True)
    none["stripped"] = strip_decoupling(WORK / nominal["label"] / f"{CELL}.reduced.spice",
                                        WORK / "none" / f"{CELL}.reduced.spice")
    if none["stripped"] != 2 * nominal["devices"] or any(
            decoupling_count(WORK / "none" / f"{CELL}.reduced.spice").values()):
        raise StudyError(f"none: {none['stripped']} devices deleted, not "
                         f"{2 * nominal['devices']}")
    sizes.insert(0, none)

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {size["label"]: pool.submit(guarded, signoff_run, size)
                   for size in sizes if size["rows"]}
        futures["none"] = pool.submit(guarded, none_run, none, futures[nominal["label"]])
        for size in sizes:
            size["bench"] = futures[size["label"]].result()
            print(f"decoupling: {size['label']} bench "
                  f"{'read' if 'readings' in size['bench'] else 'FAILED'}", flush=True)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    facts["wall_s"] = time.perf_counter() - clock
    facts["core_s"] = (after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime)
    facts["digests_after"] = digests()
    facts["changed_at"] = changed_at()
    saved = {"run": facts, "sizes": sizes}
    READINGS.write_text(json.dumps(saved, indent=1) + "\n")
    return reread(saved)


# ---------------------------------------------------------------------------
# Second reading of the saved waveforms
# ---------------------------------------------------------------------------

def bench_module():
    spec = importlib.util.spec_from_file_location("pulling_bench", ROOT / "benches" / "pulling.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def reread_size(bench, size: dict) -> dict:
    """Figures of one size's pair run, read again from its waveforms and
    schedule by the bench's reading as it stands now."""
    folder = ROOT / size["bench"]["folder"]
    saved = size["bench"]["readings"]
    schedule = bench.Schedule(**{key: tuple(value) if isinstance(value, list) else value
                                 for key, value in saved["schedule"].items()})
    supply = next(float(line.split("=", 1)[1])
                  for line in (folder / "header.spice").read_text().splitlines()
                  if line.lower().startswith(".param vdd="))
    nodes = bench.stage_nodes(str(WORK / size["label"] / f"{CELL}.reduced.spice"))
    columns = bench.waveforms(folder / "pulling.txt", bench.OUTPUTS + bench.node_vectors(nodes),
                              schedule.stop)
    return asdict(bench.read_pair(columns, nodes, supply, schedule))


def reread(saved: dict) -> dict:
    """Every size read again by one version of the bench, since the bench
    may have changed between the sizes' runs."""
    bench = bench_module()
    facts = saved["run"]
    facts["reread"] = {"date": time.strftime("%Y-%m-%d"), "digests": digests(),
                       "changed_at": changed_at(), "commit": head(), "as_committed":
                       not untracked()}
    if "changed_at" not in facts and facts["reread"]["digests"] == facts["digests_after"]:
        facts["changed_at"] = facts["reread"]["changed_at"]
    for size in saved["sizes"]:
        if "readings" not in size.get("bench", {}):
            continue
        pilot = ROOT / size["bench"]["folder"] / "pilot.sp"
        if "started" not in size["bench"] and pilot.exists():
            size["bench"]["started"] = stamp(pilot.stat().st_mtime)
        try:
            size["bench"]["reread"] = reread_size(bench, size)
        except Exception as error:  # noqa: BLE001
            size["bench"]["reread_failure"] = f"{type(error).__name__}: {error}"
    READINGS.write_text(json.dumps(saved, indent=1) + "\n")
    return saved


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def figure(value, digits: int = 5) -> str:
    return "-" if value is None else f"{value:.{digits}f}"


def lock_limit() -> float:
    limits = tomllib.loads((ROOT / tomllib.loads(CONFIG.read_text())["include"]).read_text())
    return next(row["max"] for row in limits["spec"] if row["name"] == "lock_range")


def size_name(size: dict) -> str:
    return f"{size['rows']} rows" if size["rows"] else "none"


def report_lines(saved: dict) -> list[str]:
    facts, sizes = saved["run"], saved["sizes"]
    nominal = next(size for size in sizes if size["rows"] == NOMINAL_ROWS)
    past = facts.get("past_budget")
    again = facts.get("reread")
    lines = [
        f"Decoupling study of {CELL} at {CORNER}: lock range of the ring pair against the "
        f"size of each ring's decoupling.",
        f"Generated by python3 studies/pulling/decoupling.py; the runs were made on commit "
        f"{facts['commit']} on {facts['date']}.",
    ]
    if facts["changed_files"]:
        lines.append(f"Files of the bench that were not committed at the time: "
                     f"{', '.join(facts['changed_files'])}.")
    moved = [name for name in WATCHED
             if facts["digests_before"].get(name) != facts["digests_after"].get(name)]
    if moved:
        times = facts.get("changed_at", {})
        lines.append("The bench was changed while the runs went on ("
                     + ", ".join(f"{name} at {times.get(name, '?')[11:16]} UTC"
                                 for name in moved)
                     + "); the runs in the last table that started before then were first "
                       "read by the earlier bench.")
    if again:
        version = (f"as committed in {again['commit']}" if again.get("as_committed") else
                   f"as it then stood in the work tree (benches/pulling.py "
                   f"{again['digests']['benches/pulling.py']}, bfd/pulling.py "
                   f"{again['digests']['bfd/pulling.py']}, first 12 hex digits of SHA-256)")
        lines.append(f"Every size's figures in the first table were read again on "
                     f"{again['date']} from its saved waveforms and schedule by the bench's "
                     f"reading {version}.")
    lines += [
        "",
        f"Each size is {CELL} built by the generator with that many decoupling rows a ring, "
        f"extracted by signoff extract, reduced by bfd.pex.reduce, and run on the pulling "
        f"bench through signoff sim. The size none is the reduced netlist of the nominal "
        f"{NOMINAL_ROWS} rows with its {2 * nominal['devices']} decoupling nfets (w=8 l=2, "
        f"gate on vdd_a or vdd_b) deleted and all of its wiring kept; its area is that of the "
        f"{NOMINAL_ROWS}-row layout.",
    ]
    none = next((size for size in sizes if size["rows"] == 0), None)
    if none and "refused" in none.get("bench", {}):
        lines.append("signoff sim refused that netlist as no extraction of the cell, so "
                     "benches/pulling.py was run on it directly, with the header and start-up "
                     f"file of the {NOMINAL_ROWS}-row run.")
    lines += [
        f"Gate area and capacitance are those of one ring; the capacitance is the gate area "
        f"times {facts['oxide_ff_um2']:.2f} fF/um2, from the {OXIDE_NM} nm oxide (epsrox 3.9) "
        f"of the nfet_01v8 model.",
        f"The budget of {CELL} is {facts['budget_um2']:,} um2. This is an estimate: the "
        f"{CORE_AREA:,} um2 of the core_area row less about {LOGIC_AREA:,} um2 for the logic "
        f"and {ROUTING_AREA:,} um2 for routing between the cells.",
    ]
    if past:
        lines.append(f"{past['rows']} rows would take {past['area_um2']:,.0f} um2, so "
                     f"{past['rows'] - 2} rows is the largest size that fits.")

    lines += ["", "Pulls are the fitted harmonics of the coupling; a dash is a harmonic that "
                  "was not fitted.", "",
              f"{'Size':<8}{'Area':>8}{'Gate':>8}{'C':>7}{'lock_pct':>10}{'alone_pct':>11}"
              f"{'fit_pct':>10}" + "".join(f"{'h' + h:>9}" for h in HARMONICS),
              f"{'':<8}{'(um2)':>8}{'(um2)':>8}{'(pF)':>7}{'':>31}"
              + "".join(f"{'(%)':>9}" for _ in HARMONICS)]
    failures, read = [], []
    for size in sizes:
        bench = size.get("bench", {})
        first = bench.get("readings", {}).get("reading")
        reading = bench.get("reread", None if again else first)
        row = (f"{size_name(size):<8}{size['area_um2']:>8,.0f}{size['gate_um2']:>8,.0f}"
               f"{size['gate_pf']:>7.2f}")
        if reading:
            read.append((reading["lock_pct"], size))
            row += (f"{figure(reading['lock_pct']):>10}{figure(reading['alone_pct']):>11}"
                    f"{figure(reading['fitted_pct']):>10}"
                    + "".join(f"{figure(reading['amplitudes'].get(h)):>9}" for h in HARMONICS))
            if reading.get("note"):
                failures.append(f"{size_name(size)}: the bench noted: {reading['note']}.")
        elif first:
            row += f"{'failed':>10}"
            failures.append(f"{size_name(size)}: the second reading failed: "
                            f"{bench.get('reread_failure', '-')}")
        else:
            row += f"{'failed':>10}"
            failures.append(f"{size_name(size)}: the run failed ({bench.get('route', '-')}); "
                            f"the end of its log:")
            failures += [f"    {line}" for line in bench.get("failure", [])]
        lines.append(row)

    lines.append("")
    if read:
        least, best = min(read, key=lambda pair: pair[0])
        lines.append(f"The least lock range, {least:.5f} %, is at size {size_name(best)}.")
        limit = lock_limit()
        over = [size_name(size) for value, size in read if value > limit]
        subject = ("No size exceeds" if not over else f"Size {over[0]} exceeds"
                   if len(over) == 1 else f"Sizes {', '.join(over)} exceed")
        lines.append(f"{subject} the {limit:g} % of the lock_range row.")
    if failures:
        lines += [""] + failures

    lines += ["", f"Runs, {PARALLEL} at a time; each signoff sim holds its own extraction and "
                  f"match. Times are UTC and seconds.", "",
              f"{'Size':<8}{'Route':<28}{'Started':>10}{'Wall':>8}{'Core':>8}"
              f"{'lock_pct as first read':>24}"]
    for size in sizes:
        bench = size.get("bench", {})
        if "run" not in bench:
            continue
        refused = bench.get("refused", {}).get("run")
        wall = bench["run"]["wall_s"] + (refused["wall_s"] if refused else 0)
        core = bench["run"]["core_s"] + (refused["core_s"] if refused else 0)
        first = bench.get("readings", {}).get("reading")
        lines.append(f"{size_name(size):<8}{bench['route']:<28}"
                     f"{bench.get('started', '-')[11:16]:>10}{wall:>8.0f}{core:>8.0f}"
                     f"{figure(first['lock_pct']) if first else 'failed':>24}")
    lines += ["",
              f"The whole study, with builds, extractions and reductions, took "
              f"{facts['wall_s']:.0f} s of wall time and {facts['core_s']:.0f} core-seconds."]
    return lines


# ---------------------------------------------------------------------------
# Entry point
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="lock range of bfd_osc against the size "
                                                 "of its decoupling, at tt")
    parser.add_argument("--again", action="store_true",
                        help="write the report again from the saved readings")
    parser.add_argument("--reread", action="store_true",
                        help="read the saved waveforms again with the bench as it stands, "
                             "then write the report")
    args = parser.parse_args(argv)
    try:
        if args.again:
            saved = json.loads(READINGS.read_text())
        elif args.reread:
            saved = reread(json.loads(READINGS.read_text()))
        else:
            saved = study()
    except (StudyError, OSError, json.JSONDecodeError) as error:
        print(f"decoupling: {error}", file=sys.stderr)
        return 1
    text = "\n".join(report_lines(saved)) + "\n"
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
