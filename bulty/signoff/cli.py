"""``bulty signoff``, ``bulty borrow`` and ``bulty ffpath``.

Each lab simulates the netlist the Liberty was made from: Magic's extraction of
the cell's layout by default (the library of record), the kit's plain subckt
with ``--plain``. Every bound is the path gate of :mod:`bulty.gates`; a verdict
that did not run all its parts is not a pass.
"""
from __future__ import annotations

import argparse
from pathlib import Path

from bulty import gates
from bulty.args import described_cell, input_file, output_folder
from bulty.char import source as netsource

DEFAULT_OUT = Path("build") / "signoff"
BOUND = f"{gates.PATH_REL * 100:g} %"


def _source(args: argparse.Namespace) -> str:
    return "plain" if args.plain else netsource.DEFAULT


def _signoff(args: argparse.Namespace) -> int:
    """Yosys, OpenROAD and OpenSTA on the design, then the borrow lab; 1 when a slack is
    negative or an arrival of the lab is off ngspice's by more than the path gate."""
    from bulty.signoff import flow

    res = flow.run(args.lib, args.out_dir, source=_source(args))
    print(res.summary())
    bad = res.misses()
    for m in bad:
        print(f"FAIL {m}")
    # the netlist named is the one the lab was to simulate, whether or not it could run
    print(f"signoff: {'FAIL' if bad else 'PASS'} (slacks at least 0; the borrow lab's arrivals within "
          f"{BOUND} of ngspice, {_source(args)} netlist)")
    return 1 if bad else 0


def _borrow(args: argparse.Namespace) -> int:
    from bulty.signoff import borrow

    try:
        lab = borrow.run(args.lib, Path(args.out_dir) / "borrow", source=_source(args))
    except borrow.LabCannotRun as e:
        print(f"FAIL the time-borrowing lab was not run: {e}")
        return _verdict(None)
    print(lab.summary())
    return _verdict(lab)


def _verdict(lab) -> int:
    """1 when an arrival of the borrow lab (every scenario, both edges of each latch's Q,
    each timed from its launching edge) is off ngspice's by more than the path gate
    (:func:`bulty.gates.path_ok`), or when there is no lab to judge: a verdict that did not
    run all its parts is not a pass."""
    if lab is None:
        print("borrow: FAIL (the lab was not run)")
        return 1
    checks = lab.checks()
    bad = [c for c in checks if not c.ok]
    for c in bad:
        print(f"FAIL {c.scenario} {c.key}: OpenSTA {c.sta:.4f} ns, ngspice {c.spice:.4f} ns from {c.launch.source}, "
              f"{c.error_pct:+.2f} %")
    worst = max(abs(c.error_pct) for c in checks)
    print(f"borrow: {'FAIL' if bad else 'PASS'} ({len(checks)} arrivals, OpenSTA within {worst:.2f} % of "
          f"ngspice on the {lab.source} netlist; bound {BOUND})")
    return 1 if bad else 0


def _ffpath(args: argparse.Namespace) -> int:
    """Both scan modes of the flip-flop lab; 1 when OpenSTA prints a value that is not the
    written table's, the file holds no setup or hold check on the mode's pin (OpenSTA would
    time none), or its arrival at ff2 is off ngspice's by more than the path gate: every
    check that can run runs and is printed."""
    from bulty import kit as kitmod
    from bulty.signoff import borrow, ffpath

    source = _source(args)
    ffpath.read_lib(args.lib)                   # the file first: missing, broken or without the flop
    borrow.preflight(source)
    out = Path(args.out_dir) / "ffpath"
    kit = kitmod.load()
    nl = borrow.cell_netlist(kit, source, out, ffpath.CELL)
    bad = []
    for name, (sce, overrides) in ffpath.RUNS.items():
        try:
            lab = ffpath.run(args.lib, out, sce, kit, overrides, source=source, netlist=nl, name=name)
        except borrow.LabCannotRun as e:        # a check that could not run: named, not a pass
            print(f"ffpath lab {name}: not run: {e}")
            bad.append(f"{name}: the lab was not run: {e}")
            continue
        print(lab.summary())
        bad += [f"{name}: {m}" for m in lab.table_misses() + lab.missing_checks()]
        bad += [f"{name}: arrival {e} off ngspice by {lab.error_pct(e):+.2f} %"
                for e in ffpath.EDGES if not lab.path_ok(e)]
    for m in bad:
        print(f"FAIL {m}")
    print(f"ffpath: {'FAIL' if bad else 'PASS'} (tables within {ffpath.TABLE_ABS:g} ns, "
          f"arrivals within {BOUND} of ngspice on the {source} netlist)")
    return 1 if bad else 0


def _gating(args: argparse.Namespace) -> int:
    """The clock-gating lab (every run of gated.RUNS for the gate) on the clock gate of --lib
    (dlclkp_1 or sdlclkp_4; --cell when the file holds both) and Yosys's clockgate; 1 when OpenSTA
    prints a value that is not the written table's, the file holds no GATE setup or hold
    check (OpenSTA would time none), an arrival at icg/GATE, ff1/CLK, ff2/CLK or ff2/D is off
    ngspice's by more than the path gate, or clockgate does not select the written gate
    and read back: every check that can run runs and is printed."""
    from bulty import kit as kitmod
    from bulty.signoff import borrow, gated

    source = _source(args)
    # the files first: missing, broken, without the flop, or without exactly one clock gate (--cell)
    libs = gated.read_libs(args.lib, args.ff_lib, args.cell)
    gated.preflight(source)
    out = Path(args.out_dir) / "gating"
    kit = kitmod.load()
    nets = gated.netlists(kit, source, out, libs.cell)
    bad = []
    for name, overrides in gated.RUNS[libs.cell].items():
        try:
            lab = gated.run(args.lib, args.ff_lib, out, kit, overrides, name, source=source, nets=nets,
                            cell=libs.cell)
        except borrow.LabCannotRun as e:        # a check that could not run: named, not a pass
            print(f"gated lab {name}: not run: {e}")
            bad.append(f"{name}: the lab was not run: {e}")
            continue
        print(lab.summary())
        bad += [f"{name}: {m}" for m in lab.table_misses() + lab.missing_checks()]
        bad += [f"{name}: arrival {c.key} off ngspice by {c.error_pct:+.2f} % (OpenSTA {c.sta:.4f} ns, "
                f"ngspice {c.spice:.4f} ns)" for c in lab.path_misses()]
    cg = gated.clockgate(*libs.paths, out / "clockgate", libs.cell, libs.other_gates())
    print(cg.summary())
    bad += [f"clockgate: {m}" for m in cg.misses()]
    for m in bad:
        print(f"FAIL {m}")
    print(f"gating: {'FAIL' if bad else 'PASS'} ({libs.cell} on designs/{libs.gate.design}.v: tables within "
          f"{gated.TABLE_ABS:g} ns, arrivals within {BOUND} of ngspice on the {source} netlists, clockgate "
          f"selects {libs.cell} and reads back)")
    return 1 if bad else 0


def register(subparsers) -> None:
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--quiet", action="store_true", help="no progress lines on stderr")
    common.add_argument("--out-dir", type=output_folder, default=str(DEFAULT_OUT), help=f"run folder (default {DEFAULT_OUT})")
    common.add_argument("--plain", action="store_true",
                        help="the Liberty was made on the kit's plain subckt: the lab's ngspice runs on it "
                             "(default: on Magic's extraction of the layout with parasitic C)")
    p = subparsers.add_parser("signoff", parents=[common],
                              help="Yosys -> OpenROAD (SPEF, SDF) -> OpenSTA on designs/latch_pipe2.sv, "
                                   "then the time-borrowing lab")
    p.add_argument("--lib", required=True, type=input_file, help="the Liberty file to sign off (e.g. build/lib/...lib)")
    p.set_defaults(func=_signoff)
    b = subparsers.add_parser("borrow", parents=[common],
                              help="time-borrowing lab: OpenSTA's latch arrivals against ngspice's")
    b.add_argument("--lib", required=True, type=input_file, help="the sky130_fd_sc_hd__dlxtp_1 Liberty file")
    b.set_defaults(func=_borrow)
    f = subparsers.add_parser("ffpath", parents=[common],
                              help="flip-flop lab: OpenSTA on two sdfxtp_1 against the written tables and ngspice")
    f.add_argument("--lib", required=True, type=input_file, help="the sky130_fd_sc_hd__sdfxtp_1 Liberty file")
    f.set_defaults(func=_ffpath)
    g = subparsers.add_parser("gating", parents=[common],
                              help="clock-gating lab: OpenSTA on a clock gate (dlclkp_1 or sdlclkp_4) clocking "
                                   "two sdfxtp_1 against the written tables and ngspice; Yosys clockgate onto "
                                   "the written gate")
    g.add_argument("--lib", required=True, type=input_file,
                   help="the clock gate's Liberty file: sky130_fd_sc_hd__dlclkp_1 or sky130_fd_sc_hd__sdlclkp_4 "
                        "(or one merged file holding the gate and sdfxtp_1)")
    g.add_argument("--cell", default=None, type=described_cell,
                   help="the clock gate to sign off when --lib holds both (default: the one it holds)")
    g.add_argument("--ff-lib", default=None, type=input_file,
                   help="the sky130_fd_sc_hd__sdfxtp_1 Liberty file the flops are timed and mapped with "
                        "(default: --lib itself, a merged file holding both cells)")
    g.set_defaults(func=_gating)
