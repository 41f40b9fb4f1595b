"""``bulty char``: characterise a cell at a corner from the kit's netlist and write its Liberty."""
from __future__ import annotations

import json
import time
from pathlib import Path

from bulty.char.characterise import characterise
from bulty.char.pool import default_jobs
from bulty.char.reference import reference
from bulty.char.write import write_liberty
from bulty.fsutil import write_atomic
from bulty.kit import DEFAULT_CELL, DEFAULT_CORNER, DEFAULT_KIT, load


def register(sub) -> None:
    p = sub.add_parser("char", help="characterise a cell with ngspice and write its Liberty")
    p.add_argument("--kit", default=DEFAULT_KIT)
    p.add_argument("--cell", default=DEFAULT_CELL)
    p.add_argument("--corner", default=DEFAULT_CORNER)
    src = p.add_mutually_exclusive_group()
    src.add_argument("--netlist", help="a SPICE file holding the cell's subckt, instead of the kit's")
    src.add_argument("--extracted", action="store_true",
                     help="the cell's Magic extraction with parasitic C (junction areas, wiring), "
                          "instead of the kit's plain subckt")
    p.add_argument("--grid-from", metavar="LIB",
                   help="every table's points from LIB (the shipped Liberty, or one bulty wrote) instead "
                        "of the kit's grids with constraint axes grown by the grid rule: for comparing "
                        "two netlists point by point")
    p.add_argument("--jobs", type=int, default=default_jobs(), help="ngspice processes at once")
    p.add_argument("--runs", default="runs", help="folder for run folders (one per task)")
    p.add_argument("--out", help="Liberty file to write (default build/lib/<cell>__<corner>.lib)")
    p.add_argument("--report", help="JSON report of constraints (both criteria) and pin caps")
    p.set_defaults(func=run)

    q = sub.add_parser("playback", help="check a written Liberty against ngspice at off-grid points")
    q.add_argument("--kit", default=DEFAULT_KIT)
    q.add_argument("--cell", default=DEFAULT_CELL)
    q.add_argument("--corner", default=DEFAULT_CORNER)
    q.add_argument("--jobs", type=int, default=default_jobs())
    q.add_argument("--runs", default="runs")
    q.add_argument("--lib", required=True, help="the Liberty file under test")
    q.set_defaults(func=run_playback)


def run_playback(args) -> int:
    """Direct ngspice at points off the grid; every table of every arc looked up there."""
    from bulty.char.playback import check, direct
    kit = load(args.kit)
    measured = direct(kit, args.cell, args.corner, args.lib,
                      Path(args.runs) / f"playback_{args.cell}__{args.corner}", jobs=args.jobs)
    checks = check(args.lib, measured)
    for c in checks:
        print(c)
    bad = [c for c in checks if not c.ok]
    print(f"bulty playback: {len(checks) - len(bad)}/{len(checks)} points within tolerance"
          + (f"; failing arcs: {', '.join(sorted({c.arc for c in bad}))}" if bad else ""))
    return 1 if bad else 0


def run(args) -> int:
    kit = load(args.kit)
    subckt, netlist = None, "kit"
    if args.netlist:
        from bulty.char.netlist import subckt_from_file
        subckt, netlist = subckt_from_file(args.netlist, args.cell), args.netlist
    runs = Path(args.runs) / f"{args.cell}__{args.corner}"
    if args.extracted:
        from bulty.layout.pex import extracted_subckt
        subckt, netlist = extracted_subckt(kit, args.cell, runs / "pex"), "Magic extraction with parasitic C"
    t0 = time.time()
    ref = reference(kit, args.corner)
    grids = None
    if args.grid_from:
        from bulty.char.cells import spec as cell_spec
        from bulty.char.reference import read_reference, table_grids
        grids = table_grids(read_reference(args.grid_from), cell_spec(args.cell), ref)
    res = characterise(kit, args.cell, args.corner, runs, jobs=args.jobs, subckt=subckt, netlist=netlist,
                       ref=ref, grids=grids)
    w, h = kit.cell_size(args.cell)
    out = Path(args.out or f"build/lib/{args.cell}__{args.corner}.lib")
    write_liberty(res, ref, w * h, out)
    if args.report:
        write_atomic(args.report, json.dumps(report_dict(res), indent=1) + "\n")
    print(f"bulty char: {args.cell} at {args.corner}: wrote {out} in {time.time() - t0:.0f} s")
    return 0


def report_dict(res) -> dict:
    """Both criteria of every constraint table, the grid rule's record, pin caps, both
    captures of every pulse width, leakage per state with each supply's share.

    ``grid_rule`` per constraint arc: the refined axes (library units), the
    rounds, and every midpoint the rule simulated (axis split, point, table,
    direct and interpolated values in ps)."""
    constraints, rule, pulses = {}, {}, {}
    for arc, rep in res.constraints.items():
        constraints[arc] = {f"{k[0]}/{k[1]}": v.tolist() for k, v in rep.items() if isinstance(k, tuple)}
        for (table, slew), (w1, w0) in rep.get("captures", {}).items():
            # min_pulse_width: the width (ps) that captures a new 1 and a new 0 at each related slew
            pulses.setdefault(arc, {}).setdefault(table, []).append([slew, w1 * 1e12, w0 * 1e12])
        ref = rep.get("grid_rule")
        if ref is not None:
            rule[arc] = {
                "index_1": list(ref.index_1), "index_2": list(ref.index_2), "rounds": ref.rounds,
                "converged": ref.converged,
                "worst_ps": max(abs(c.error) for c in ref.checks) * 1e12 if ref.checks else 0.0,
                "worst_last_round_ps": max((abs(c.error) for c in ref.checks if c.round == ref.rounds),
                                           default=0.0) * 1e12,
                "midpoints": [[c.round, c.axis, c.point[0], c.point[1], c.table,
                               round(c.direct * 1e12, 3), round(c.interpolated * 1e12, 3)]
                              for c in ref.checks],
            }
    return {
        "cell": res.spec.name, "corner": res.corner, "netlist": res.netlist,
        "pin_capacitance": res.pin_caps, "constraints": constraints, "grid_rule": rule,
        "pulse_width": {a: {t: sorted(v) for t, v in tabs.items()} for a, tabs in pulses.items()},
        "leakage": res.leakage,
    }
