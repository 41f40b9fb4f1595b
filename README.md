# bulty

A Python Liberty toolkit for teaching sequential timing models, with
layout-context derating. Every number in a written library comes from the
project's own ngspice runs on the process kit's transistor netlists; the
kit's shipped Liberty is read only as a header (units, thresholds, derate,
templates, grid points) and as the reference to compare against.

This release is the *spine*: one central cell, `sky130_fd_sc_hd__dlxtp_1`
(the positive latch used for time borrowing), at `tt_025C_1v80` on sky130A,
from layout and netlist to a signed-off Liberty.

## Two commands

```
make          # set up .venv (Python 3.11 + lark, liberty-parser, numpy, scipy, jinja2,
              # matplotlib, pytest), pip install -e ., then the main job:
              # characterise dlxtp_1 at tt on sky130A  ->  build/lib/sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.lib
make test     # every test (pytest -n $(nproc)); .ci/run calls this, then prints UNMET.md
```

Needs `$PDK_ROOT` with sky130A (read in place, never copied), ngspice 45,
OpenSTA (`sta`), Yosys, OpenROAD, Magic and Netgen on `PATH`. Without the
kit, every command and every kit test stops with a `nokit: ...` error.
Run folders go to `runs/` (one per ngspice task), build outputs to `build/`;
neither is committed.

## Commands (`bulty <subcommand> --help`)

| command | what it does | output |
|---|---|---|
| `bulty char --cell C --corner K [--netlist F \| --extracted] [--jobs N]` | characterise C at K with ngspice: on the kit's plain subckt, a SPICE file's, or (`--extracted`) Magic's extraction of the layout with parasitic C | `build/lib/C__K.lib` (`--out`), `--report` JSON of setup/hold by both criteria and pin caps |
| `bulty playback --lib F` | direct ngspice at points off the grid of F; F's tables looked up there | a line per point, exit 1 on any miss |
| `bulty roundtrip --out-dir D F...` | parse and write back, byte for byte | `D/<name>` |
| `bulty subset --cells C... --out-dir D F...` | one file per cell and corner: header + one cell, library `bulty_<cell>__<corner>` | `D/<cell>__<corner>.lib` |
| `bulty merge --out O F...` / `make merge CORNER=.. CELLS=".." PERCELL=dir` | per-cell files of one corner into one library (headers must agree) | `build/merged/bulty__<corner>.lib` |
| `bulty scale --factor X ...` | multiply chosen tables (for derating) | `--out` |
| `bulty layout --cell C [--report F]` | Magic extraction, device table with border side, netgen LVS | `reports/layout/C.md` |
| `bulty signoff --lib F` | Yosys maps a two-phase latch pipeline, OpenROAD places/routes it (SPEF, SDF), OpenSTA reads it all | `build/signoff/` |
| `bulty borrow --lib F` | the time-borrowing lab: OpenSTA vs ngspice on a dlxtp_1 pipeline | `build/signoff/borrow/` |

## How it is built

- `bulty/liberty/` — lark grammar (`liberty.lark`), builder, model, writer,
  kept apart as in OpenSTA's reader. Unedited nodes keep their source text,
  so unedited files are written back byte for byte and an edited node is
  re-rendered alone. `.lib.gz` is read transparently. A broken file raises
  `LibertySyntaxError` naming file, line and column.
- `bulty/kit/` — where the kit's files lie; `nokit` errors.
- `bulty/layout/` — Magic extraction of the cell's `.mag`, one-to-one
  mapping of layout devices onto the netlist's X0..X17 (by terminals, W, L),
  border devices (first or last gate column of an N or P diffusion row),
  netgen LVS, a width-scaling helper for derating, and (`pex.py`) the
  cell's Magic extraction with parasitic C (source/drain areas and
  perimeters, net-to-substrate and coupling caps) as a `.subckt` in the
  kit's port order: the kind of netlist the kit's own tables were made on.
- `bulty/spice/` — the jinja2 deck templates (`templates/*.sp.j2`), linear
  ramps measured as Liberty measures them (`pwl.py`), and the ngspice batch
  runner. One ngspice process (one thread) loops over all points of a task
  in its `.control` block (`alter` sources and load, `tran`, `meas`); a
  failed run raises an error naming cell, arc and point.
- `bulty/char/` — the cell descriptions (`cells.py`: pins, function, latch
  group, arcs), the procedure registry (`procedures.py`, in the manner of
  CharLib: a procedure yields ngspice tasks and collects tables), the worker
  pool (one run folder per task), the writer, playback, the comparison with
  the kit, and the planted faults.
- `bulty/signoff/`, `sta/`, `designs/` — Yosys and OpenROAD scripts, the
  OpenSTA Tcl labs, the small designs.

### Measurement choices

- Thresholds (50 % delay, 20-80 % slew), `slew_derate_from_library`, units,
  operating conditions and `violation_delay_degrade_pct` are read from the
  shipped header of the corner. Inputs are linear ramps whose 20-80 % time is
  the index slew (full ramp = slew / 0.6 with derate 1.0).
- `.options trtol=1 reltol=1e-5`, 20 ps maximum step.
- D->Q (`combinational`, `positive_unate`): GATE held high, D ramps up then
  down. GATE->Q (`rising_edge`): D set while the latch is shut, then GATE
  opens. Both on the kit's 7x7 grid.
- `setup_falling` / `hold_falling` of D against GATE's closing edge, bisected
  inside ngspice to 1 ps with two criteria: *pass-fail* (Q ends on the
  captured / held value) and *pushout* (setup: the D->Q delay grows by at
  most 10 %; hold: Q strays from its held rail by at most 10 % of VDD). The
  Liberty tables carry the pushout values; `--report` has both. The output
  load is the smallest grid load. The kit's 3x3 constraint grid is refined
  to 5x5 (the kit's points plus geometric midpoints, template
  `bulty_vio_5_5`): setup and hold bend with the data slew, and 3x3 left up
  to 10 ps of interpolation error between its points.
- Pin capacitance: charge delivered by the ramp source over each edge / VDD.
- `area` is the LEF footprint.

## What CI checks (`make test`)

- All 18 shipped sky130_fd_sc_hd corners parse, write back byte-identical,
  re-parse, and liberty-parser reads them to the same tree as bulty.
- `subset` files of the eight cells are under 50 KB; OpenSTA reads each,
  the merged file, the written dlxtp_1 file, and the SPEF and SDF from
  OpenROAD with no error and no warning.
- `bulty layout`: dlxtp_1 has 2 NMOS and 2 PMOS border devices, the mapping
  is one-to-one, netgen LVS matches.
- A fresh `bulty char` of dlxtp_1 at tt agrees with the committed sample
  `samples/sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.lib` within 0.1 ps.
- Against the kit's tt tables: median error per arc class at most 25 % on
  the plain netlist and at most 10 % on the extracted one (`bulty char
  --extracted`), histograms in `build/test/hist/{plain,extracted}/*.png`.
  The plain GATE->Q delay misses its bound (UNMET.md); the extracted run is
  the measured reason.
- Playback at 9 (slew, load) points per delay arc and 4 slew pairs per
  constraint table, off the written grid: delay and slew within 5 % or 2 ps,
  setup and hold within 5 ps.
- Time borrowing: OpenSTA reports "time borrowed from endpoint" on a
  two-phase dlxtp_1 pipeline; ngspice of the same pipeline agrees with
  OpenSTA's arrival at the borrowing latch's Q within 10 %.
- Planted faults, each caught on its own arc by values outside tolerance:
  X3's channel length doubled (the PMOS of dlxtp_1's input switch; the kit
  models its NMOS partner X16, a special_nfet, only for L = 0.15-0.18 um),
  caught on D->Q and setup; `time_unit` off by 1000, caught by playback;
  `cell_rise`/`cell_fall` swapped on GATE->Q, caught on GATE->Q only.

Figures not yet met are listed in `UNMET.md` (CI prints it at its end).

## Packages

Everything named in the statement of work is served by PyPI and used as
named (lark, liberty-parser, numpy, scipy, jinja2, matplotlib, pytest;
pytest-xdist for the parallel test run).
