"""``bulty char``: characterise a cell at a corner from the kit's netlist and write its Liberty."""
from __future__ import annotations

import json
import sys
import time
from pathlib import Path

from bulty.args import count, described_cell, input_file, output_file, output_folder
from bulty.char import source
from bulty.char.characterise import characterise
from bulty.char.pool import Progress, default_jobs
from bulty.char.reference import reference
from bulty.char.write import write_liberty
from bulty.errors import BultyError
from bulty.fsutil import write_atomic
from bulty.kit import DEFAULT_CELL, DEFAULT_CORNER, DEFAULT_KIT, load


def register(sub) -> None:
    p = sub.add_parser("char", help="characterise a cell with ngspice and write its Liberty")
    p.add_argument("--kit", default=DEFAULT_KIT)
    p.add_argument("--cell", default=DEFAULT_CELL, type=described_cell)
    p.add_argument("--corner", default=DEFAULT_CORNER)
    source.add_arguments(p)
    p.add_argument("--grid-from", metavar="LIB", type=input_file,
                   help="every table's points from LIB (the shipped Liberty, or one bulty wrote) instead "
                        "of the kit's grids with constraint axes grown by the grid rule: for comparing "
                        "two netlists point by point")
    p.add_argument("--jobs", type=count, default=default_jobs(), help="ngspice processes at once (at least 1)")
    p.add_argument("--runs", type=output_folder, default="runs", help="folder for run folders (one per task)")
    p.add_argument("--out", type=output_file, help="Liberty file to write (default build/lib/<cell>__<corner>.lib)")
    p.add_argument("--report", type=output_file, help="JSON report of constraints (both criteria) and pin caps")
    p.add_argument("--short-report", type=output_file, help="JSON report without the tables and the rule's midpoints "
                                          "(small enough to commit beside a sample)")
    p.add_argument("--criteria", nargs="+", choices=("pushout", "pass_fail"), default=["pushout", "pass_fail"],
                   help="constraint criteria to measure (the tables carry pushout; pass_fail goes to the report)")
    p.add_argument("--resume", action="store_true",
                   help="reuse the results of decks already run, byte for byte, in the run folders "
                        "(a characterisation cut short goes on where it stopped)")
    p.add_argument("--quiet", action="store_true", help="no progress lines on stderr")
    p.set_defaults(func=run)

    q = sub.add_parser("playback", help="check a written Liberty against ngspice at off-grid points")
    q.add_argument("--kit", default=DEFAULT_KIT)
    q.add_argument("--cell", default=None, type=described_cell,
                   help="the cell to play back (default: the one described cell the file holds)")
    q.add_argument("--corner", default=DEFAULT_CORNER)
    source.add_arguments(q)
    q.add_argument("--jobs", type=count, default=default_jobs(), help="ngspice processes at once (at least 1)")
    q.add_argument("--runs", type=output_folder, default="runs", help="folder for run folders")
    q.add_argument("--lib", required=True, type=input_file, help="the Liberty file under test")
    q.add_argument("--most", type=count, default=None,
                   help="on each constraint table, the centres of at most N intervals per axis, evenly "
                        "spread (default: every grid cell)")
    q.add_argument("--quiet", action="store_true", help="no progress lines on stderr")
    q.set_defaults(func=run_playback)


def run_playback(args) -> int:
    """Direct ngspice at points off the grid; every table of every arc looked up there."""
    from bulty.char.playback import check, direct, plan
    kit = load(args.kit)
    args.cell = args.cell or held_cell(args.lib)
    plan(kit, args.cell, args.corner, args.lib, args.most)     # the corner, the file's arcs: before any tool runs
    runs = Path(args.runs) / f"playback_{source.run_name(args, args.cell, args.corner)}"
    net = source.from_args(args, kit, args.cell, runs / "netlist")
    measured = direct(kit, args.cell, args.corner, args.lib, runs, jobs=args.jobs, most=args.most,
                      progress=progress(args, "bulty playback"), net=net)
    checks = check(args.lib, measured)
    for c in checks:
        print(c)
    print("bulty playback: per table")
    for line in summary(checks):
        print(f"  {line}")
    bad = [c for c in checks if not c.ok]
    print(f"bulty playback: {len(checks) - len(bad)}/{len(checks)} points within tolerance"
          + (f"; failing arcs: {', '.join(sorted({c.arc for c in bad}))}" if bad else ""))
    return 1 if bad else 0


def held_cell(lib: str) -> str:
    """The one cell of ``lib`` that bulty describes (what ``bulty playback`` plays back when
    no --cell names one); a file holding none, or several, is a ``bulty:`` line naming them."""
    from bulty.char.cells import CELLS
    from bulty.liberty.parser import read
    held = [c.name for c in read(lib).cells() if c.name in CELLS]
    if len(held) != 1:
        raise BultyError(f"{lib}: holds {'no cell bulty describes' if not held else ', '.join(held)}: "
                         f"name the cell to play back with --cell")
    return held[0]


def progress(args, label: str) -> Progress | None:
    """Progress lines on stderr, one every 4 x jobs ngspice tasks done; none with --quiet."""
    return None if args.quiet else Progress(label, 4 * args.jobs)


def short_report(full: dict) -> dict:
    """The report without what makes it long: the constraint tables by both criteria and
    each case's values (they are in the Liberty, or a rerun away), and the rule's midpoints
    (kept: how many the last round probed, and their worst miss). The spread between an
    arc's cases is kept as one number per table: the largest difference between its
    greatest and least case at a point (ps)."""
    rule = {arc: {t: {k: v for k, v in r.items() if k != "midpoints"}
                  | {"last_round_probes": sum(1 for m in r["midpoints"] if m[0] == r["rounds"])}
                  for t, r in tabs.items()} for arc, tabs in full["grid_rule"].items()}
    spread = {arc: {t: max(max(row[2:]) - min(row[2:]) for row in rows) for t, rows in tabs.items()}
              for arc, tabs in full["cases"].items()}
    return {k: v for k, v in full.items() if k not in ("constraints", "grid_rule", "cases")} | {
        "grid_rule": rule, "cases_spread_ps": spread}


def summary(checks) -> list[str]:
    """One line per (arc, table): its points, how many lie outside tolerance, and the worst
    error, in ps and as a share of its tolerance there."""
    by: dict[tuple[str, str], list] = {}
    for c in checks:
        by.setdefault((c.arc, c.table), []).append(c)
    out = []
    for (arc, table), cs in by.items():
        w = max(cs, key=lambda c: abs(c.error) / c.tolerance)
        out.append(f"{arc} {table}: {len(cs)} points, {sum(not c.ok for c in cs)} outside; worst "
                   f"{w.error * 1e12:+.2f} ps ({abs(w.error) / w.tolerance:.0%} of its "
                   f"{w.tolerance * 1e12:.2f} ps) at ({w.x1:.4g}{'' if w.x2 is None else f', {w.x2:.4g}'})")
    return out


def run(args) -> int:
    kit = load(args.kit)
    runs = Path(args.runs) / source.run_name(args, args.cell, args.corner)
    ref = reference(kit, args.corner)
    grids = None
    if args.grid_from:
        # before anything is written: a file that lacks an arc gives it no points
        from bulty.char.cells import spec as cell_spec
        from bulty.char.reference import read_reference, table_grids
        grids = table_grids(read_reference(args.grid_from), cell_spec(args.cell), ref)
        lacking = sorted({a.name for a in cell_spec(args.cell).arcs} - {k[0] for k in grids})
        if lacking:
            raise BultyError(f"{args.grid_from}: {args.cell} has no {', '.join(lacking)}: no points to take "
                             f"for {'it' if len(lacking) == 1 else 'them'} (--grid-from a file holding every arc, "
                             f"e.g. the kit's shipped Liberty)")
    net = source.from_args(args, kit, args.cell, runs / "netlist")
    # the subckt the cell is characterised on, beside its runs (an independent deck, such as the witness's, includes it)
    net.write(runs / "netlist.spice")
    t0 = time.time()
    res = characterise(kit, args.cell, args.corner, runs, jobs=args.jobs, subckt=net.subckt,
                       netlist=net.description, ref=ref, grids=grids, resume=args.resume,
                       criteria=tuple(args.criteria), progress=progress(args, "bulty char"))
    w, h = kit.cell_size(args.cell)
    out = Path(args.out or f"build/lib/{args.cell}__{args.corner}.lib")
    check = kit_check(res, ref, w * h, runs, net.source)
    write_liberty(res, ref, w * h, out, leave_out=check["left_out"])
    if args.report or args.short_report:
        full = report_dict(res) | {"kit_check": check}
        if args.report:
            write_atomic(args.report, json.dumps(full, indent=1) + "\n")
        if args.short_report:
            write_atomic(args.short_report, json.dumps(short_report(full), indent=1) + "\n")
    for name, c in check["classes"].items():
        med = "no measured point" if c["median_abs"] is None else f"{c['median_abs']:.1%}"
        aside = f", {len(c['set_aside'])} point(s) at the one-full-ramp floor in both set aside" if c["set_aside"] else ""
        print(f"bulty char: {args.cell} {name}: median |error| against the kit's tables "
              f"{med} over {c['points']} point(s){aside} (bound {c['bound']:.0%}): "
              f"{'written' if c['kept'] else 'LEFT OUT'}")
    print(f"bulty char: {args.cell} at {args.corner} on {net.description}: wrote {out} in {time.time() - t0:.0f} s"
          + (f"; left out (misses the kit's tables): {', '.join(check['left_out'])}" if check["left_out"] else ""))
    if not args.quiet:
        print(f"bulty char: {res.stats.line()}", file=sys.stderr)
    return 0


def kit_check(res, ref, area: float, runs: Path, kind: str) -> dict:
    """Every arc class against the kit's shipped tables, at the kit's points: the median
    |error| per class, and the classes over the statement's bound for this kind of netlist
    (10 % extracted, 25 % plain), which the written library leaves out. The library with
    every class is kept in the run folder (``unchecked.lib``) for the record. Every netlist
    is checked, one given as a file too: its kind (:func:`bulty.char.source.kind_of`: a
    saved extraction is an extraction) sets the bound."""
    from bulty.char.vskit import compare, missing, summary
    from bulty.char.write import write_liberty
    from bulty.gates import MEDIAN_EXTRACTED, MEDIAN_PLAIN
    bound = {"extracted": MEDIAN_EXTRACTED, "plain": MEDIAN_PLAIN}[kind]
    unchecked = write_liberty(res, ref, area, runs / "unchecked.lib")
    classes = compare(unchecked, ref, res.spec, leakage=res.leakage or None)
    return {"netlist": kind, "bound": bound, "classes": summary(classes, bound),
            "left_out": missing(classes, bound)}


def report_dict(res) -> dict:
    """Both criteria of every constraint table, the grid rule's record, pin caps, both
    captures of every pulse width, every case of an arc measured in several
    sensitizations, the verification of criteria that may pass, fail and pass again
    (``verified``: searches and the failures found above their results), leakage per
    state with each supply's share.

    ``grid_rule`` per constraint (or pulse-width) arc and table: the refined
    axes (library units), the rounds, and every midpoint the rule simulated
    (round, axis split, point, direct and interpolated values in ps)."""
    constraints, rule, pulses, cases, verify = {}, {}, {}, {}, {}
    for arc, rep in res.constraints.items():
        for table, (failures, searches) in rep.get("verify", {}).items():
            # a criterion that may pass, fail and pass again: searches verified by runs above
            # their result, and the failures those runs found (each re-opened its search)
            verify.setdefault(arc, {})[table] = {"searches": searches, "failures": failures}
        constraints[arc] = {f"{k[0]}/{k[1]}": v.tolist() for k, v in rep.items() if isinstance(k, tuple)}
        for (table, crit, x1, x2), per_case in rep.get("cases", {}).items():
            # an arc measured in several sensitizations: each case's value (ps) at every point
            cases.setdefault(arc, {}).setdefault(f"{table}/{crit}", []).append(
                [x1, x2] + [v * 1e12 for v in per_case])
        for (table, slew), (w1, w0) in rep.get("captures", {}).items():
            # min_pulse_width: the width (ps) that captures a new 1 and a new 0 at each related slew
            pulses.setdefault(arc, {}).setdefault(table, []).append([slew, w1 * 1e12, w0 * 1e12])
        for table, ref in rep.get("grid_rule", {}).items():
            rule.setdefault(arc, {})[table] = {
                "index_1": list(ref.index_1), "index_2": list(ref.index_2), "rounds": ref.rounds,
                "converged": ref.converged,
                "worst_ps": max(abs(c.error) for c in ref.checks) * 1e12 if ref.checks else 0.0,
                "worst_last_round_ps": max((abs(c.error) for c in ref.checks if c.round == ref.rounds),
                                           default=0.0) * 1e12,
                "midpoints": [[c.round, c.axis, c.point[0], c.point[1],
                               round(c.direct * 1e12, 3), round(c.interpolated * 1e12, 3)]
                              for c in ref.checks],
            }
    return {
        "cell": res.spec.name, "corner": res.corner, "netlist": res.netlist,
        "pin_capacitance": res.pin_caps, "constraints": constraints, "grid_rule": rule,
        "pulse_width": {a: {t: sorted(v) for t, v in tabs.items()} for a, tabs in pulses.items()},
        "cases": {a: {t: sorted(v) for t, v in tabs.items()} for a, tabs in cases.items()},
        "verified": verify,
        "leakage": res.leakage,
    } | ({"closing_edge": res.probe["closing_edge"]} if getattr(res, "probe", None) else {})
