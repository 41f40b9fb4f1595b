"""``bulty signoff`` and ``bulty borrow``."""
from __future__ import annotations

import argparse
from pathlib import Path

DEFAULT_OUT = Path("build") / "signoff"


def _signoff(args: argparse.Namespace) -> int:
    from bulty.signoff import flow

    res = flow.run(args.lib, args.out_dir, borrow_lab=not args.no_borrow)
    print(res.summary())
    return _verdict(res.borrow, args.tolerance)


def _borrow(args: argparse.Namespace) -> int:
    from bulty.signoff import borrow

    lab = borrow.run(args.lib, Path(args.out_dir) / "borrow")
    print(lab.summary())
    return _verdict(lab, args.tolerance)


def _verdict(lab, tolerance: float) -> int:
    """1 when the borrowing latch's arrival in OpenSTA is off ngspice's by more than ``tolerance`` %."""
    if lab is None:
        return 0
    worst = max(abs(lab.error_pct(k)) for k in ("L2_Q_rise", "L2_Q_fall"))
    ok = worst <= tolerance
    print(f"L2/Q arrival: OpenSTA differs from ngspice by up to {worst:.2f} % "
          f"({'PASS' if ok else 'FAIL'}, tolerance {tolerance:g} %)")
    return 0 if ok else 1


def register(subparsers) -> None:
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--lib", required=True, help="the Liberty file to sign off (e.g. build/lib/...lib)")
    common.add_argument("--out-dir", default=str(DEFAULT_OUT), help=f"run folder (default {DEFAULT_OUT})")
    common.add_argument("--tolerance", type=float, default=10.0,
                        help="allowed |OpenSTA - ngspice| / ngspice arrival at the borrowing latch, %% (default 10)")
    p = subparsers.add_parser("signoff", parents=[common],
                              help="Yosys -> OpenROAD (SPEF, SDF) -> OpenSTA on designs/latch_pipe2.sv, then the borrow lab")
    p.add_argument("--no-borrow", action="store_true", help="skip the time-borrowing lab")
    p.set_defaults(func=_signoff)
    b = subparsers.add_parser("borrow", parents=[common],
                              help="time-borrowing lab: OpenSTA's latch arrival against ngspice's")
    b.set_defaults(func=_borrow)
