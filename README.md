# lamina-beat

lamina-beat is a sizing and layout generator for a beat-frequency-detector
true random number generator. From one typed specification it writes the ring
oscillator pair with its varactor trim banks, sampler, 10-bit counter and
calibration loop, with SPICE, GDS and LEF views drawn from one cell object.
The SKY130 ring pair `bfd_osc` (two rings with 6-bit trim banks, each fed
through its own supply filter, inside one guard ring, described in "bfd_osc:
ring oscillator pair with filtered supplies"), its trim bench
(`benches/trim.py`, described in "Trim bench of bfd_osc"), its pulling bench
(`benches/pulling.py`, described in "Pulling bench of bfd_osc"), the equation
sizer of the ring (`bfd/sizing/`, described in "Equation sizer of the ring
pair"), the statistical model of the count with the Adler count of the pulled
pair and the cycle model of the logic (`bfd/model/`, described in "Count
model"), and the logic cells with their bench (`bfd/cells/logic.py` and
`benches/cells.sp`, described in "Logic cells of the BFD block") are built
now. The documents are in `doc/`.
The other cells of the block and the SG13G2 port are listed as open rows in
`signoff/pending`.

## 1 Commands

| Command | Effect |
|---|---|
| `make` | Creates the virtual environment in `.venv` on first use and builds the default specification (`specs/sky130.toml`) into `build/sky130/` |
| `make reduced` | Extracts the built `bfd_osc` with Magic through `signoff extract` and writes the reduced netlist that the benches simulate (`build/sky130/bfd_osc.reduced.spice`) |
| `make check` | Runs the tests, builds every layout and netlist from source, writes the reduced netlist, prints `signoff/pending`, prints the model's comparison with the reference, runs the project's guard-ring check on the built `bfd_osc` and runs `signoff run` on the logic cells library and then on the block for each kit that has a configuration |
| `make trim-sweep` | Long form of the trim bench, outside CI: all 64 codes of each ring alone at `TRIM_CORNER` (default `tt`), compared step by step with the short form that the sign-off runs; writes `doc/runs/trim_sweep_CORNER.txt` |
| `make trim-timestep` | The trim bench's short form at half its time step against the short form, outside CI; writes `doc/runs/trim_timestep_CORNER.txt` |
| `make trim-coarse` | The trim bench's short form at twice its time step against the short form, outside CI; writes `doc/runs/trim_coarse_CORNER.txt` |
| `make full-beat` | Long form of the pulling bench, outside CI: one whole beat of the pair at tt at the first pointer whose Adler count reaches `FULL_COUNT` (default 272; `FULL_NEAREST=--nearest` takes the pointer whose count lies nearest it), its count against the Adler count of the short form; writes `doc/runs/full_beat_tt_COUNT.txt` |
| `make cells-timestep` | The logic cells bench's short form at half its time step against the short form at `CELLS_CORNER` (default `ss_cold`), outside CI; writes `doc/runs/cells_timestep_CORNER.txt` |
| `make pulling-timestep` | The pulling bench's short form at half its time step against the short form at `PULL_CORNER` (default `tt`), outside CI; writes `doc/runs/pulling_timestep_CORNER.txt` |
| `bfd model` | Prints the count model beside the published figures of the reference paper; with `--delta-mu` and `--sigma`, the count statistics of one operating point |

`.ci/run` installs what it uses and calls `make check` on a clean clone.

## 2 Tools

The project needs the sign-off command `signoff` on the PATH, together with
the tools that it drives (ngspice, Magic, Netgen and KLayout), and the SKY130
PDK under `PDK_ROOT` (default `/opt/pdk`). The sign-off of each kit is
`signoff run signoff/bfd_sky130.toml`. Its last line is the verdict, and only
a last line of `SIGNOFF PASS` means the block is signed off. `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending`, so the block is
not signed off. The logic cells are also signed off as a library of their own,
`signoff run signoff/bfd_cells_sky130.toml`, which adds the checks of each
cell's function against its Verilog and of its drawing against the kit's
cells. Its last line must be `SIGNOFF PASS` too, and no row of
`signoff/pending` may stand for it. A release runs both configurations with
`--release`.

## 3 Layout of the repository

| Folder | Contents |
|---|---|
| `bfd/` | The generator: specification loader, kits, layout primitives, cells, view writers, the netlist reduction, bench measurements, the count model and the project's own checks |
| `specs/` | Specification of each kit |
| `benches/` | ngspice decks and their measurement scripts, run by `signoff` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `views/` | Committed SPICE, LEF and Verilog views, held equal to the built ones |
| `doc/` | Design review, flow costs, count model and other reports |
| `studies/` | Scripts of the studies that the documents quote |
| `tests/` | Tests, with inputs the project writes in `tests/cases/` and faults in `tests/faults/` |
