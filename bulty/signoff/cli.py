"""``bulty signoff``, ``bulty borrow`` and ``bulty ffpath``."""
from __future__ import annotations

import argparse
from pathlib import Path

from bulty import gates
from bulty.errors import BultyError

DEFAULT_OUT = Path("build") / "signoff"


def _check_tolerance(tolerance: float | None) -> None:
    if tolerance is not None and not tolerance >= 0:
        raise BultyError(f"--tolerance {tolerance:g}: a tolerance is a percentage of at least 0")


def _signoff(args: argparse.Namespace) -> int:
    from bulty.signoff import flow

    _check_tolerance(args.tolerance)
    res = flow.run(args.lib, args.out_dir, borrow_lab=not args.no_borrow)
    print(res.summary())
    return _verdict(res.borrow, args.tolerance)


def _borrow(args: argparse.Namespace) -> int:
    from bulty.signoff import borrow

    _check_tolerance(args.tolerance)
    lab = borrow.run(args.lib, Path(args.out_dir) / "borrow")
    print(lab.summary())
    return _verdict(lab, args.tolerance)


ARRIVALS = ("L2_Q_rise", "L2_Q_fall")      # the borrowing latch's Q, both edges


def _verdict(lab, tolerance: float | None = None) -> int:
    """1 when the borrowing latch's arrival in OpenSTA is off ngspice's by more than the path
    gate (:func:`bulty.gates.path_ok`, 10 %), or by more than ``tolerance`` % when one is given."""
    if lab is None:
        return 0
    worst = max(abs(lab.error_pct(k)) for k in ARRIVALS)
    if tolerance is None:
        tolerance = gates.PATH_REL * 100
        ok = all(gates.path_ok(lab.spice.arrivals[k], lab.sta.arrivals[k]) for k in ARRIVALS)
    else:
        ok = worst <= tolerance
    print(f"L2/Q arrival: OpenSTA differs from ngspice by up to {worst:.2f} % "
          f"({'PASS' if ok else 'FAIL'}, tolerance {tolerance:g} %)")
    return 0 if ok else 1


def _ffpath(args: argparse.Namespace) -> int:
    """Both scan modes of the flip-flop lab; 1 when OpenSTA prints a value that is not the
    written table's, or its arrival at ff2 is off ngspice's by more than the path gate."""
    from bulty.signoff import ffpath

    bad = []
    for sce in ffpath.MODES:
        lab = ffpath.run(args.lib, Path(args.out_dir) / "ffpath", sce)
        print(lab.summary())
        bad += [f"se = {sce}: {m}" for m in lab.table_misses()]
        bad += [f"se = {sce}: arrival {e} off ngspice by {lab.error_pct(e):+.2f} %"
                for e in ffpath.EDGES if not lab.path_ok(e)]
    for m in bad:
        print(f"FAIL {m}")
    print(f"ffpath: {'FAIL' if bad else 'PASS'} (tables within {ffpath.TABLE_ABS:g} ns, "
          f"arrivals within {gates.PATH_REL * 100:g} % of ngspice)")
    return 1 if bad else 0


def register(subparsers) -> None:
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--lib", required=True, help="the Liberty file to sign off (e.g. build/lib/...lib)")
    common.add_argument("--quiet", action="store_true", help="no progress lines on stderr")
    common.add_argument("--out-dir", default=str(DEFAULT_OUT), help=f"run folder (default {DEFAULT_OUT})")
    common.add_argument("--tolerance", type=float, default=None, metavar="PCT",
                        help="allowed |OpenSTA - ngspice| / ngspice arrival at the borrowing latch, %% "
                             f"(default: the path gate, {gates.PATH_REL * 100:g} %%)")
    p = subparsers.add_parser("signoff", parents=[common],
                              help="Yosys -> OpenROAD (SPEF, SDF) -> OpenSTA on designs/latch_pipe2.sv, then the borrow lab")
    p.add_argument("--no-borrow", action="store_true", help="skip the time-borrowing lab")
    p.set_defaults(func=_signoff)
    b = subparsers.add_parser("borrow", parents=[common],
                              help="time-borrowing lab: OpenSTA's latch arrival against ngspice's")
    b.set_defaults(func=_borrow)
    f = subparsers.add_parser("ffpath", help="flip-flop lab: OpenSTA on two sdfxtp_1 against the written tables and ngspice")
    f.add_argument("--lib", required=True, help="the sky130_fd_sc_hd__sdfxtp_1 Liberty file")
    f.add_argument("--quiet", action="store_true", help="no progress lines on stderr")
    f.add_argument("--out-dir", default=str(DEFAULT_OUT), help=f"run folder (default {DEFAULT_OUT}; logs in ffpath/)")
    f.set_defaults(func=_ffpath)
