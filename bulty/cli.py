"""The one command line: ``bulty <subcommand> ...``.

Each subcommand lives in the package that holds its work; that package's
``cli.py`` has ``register(subparsers)``, which adds its parser and sets
``func``. A subcommand returns an exit code; errors that name a file, line,
cell or arc are printed as ``bulty: <message>`` with exit 2.
"""
from __future__ import annotations

import argparse
import importlib
import sys

# packages whose cli.py registers subcommands, in the order --help lists them
COMMAND_PACKAGES = ("liberty", "layout", "char", "signoff", "bench")


def build_parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="bulty", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="command", required=True)
    for pkg in COMMAND_PACKAGES:
        try:
            mod = importlib.import_module(f"bulty.{pkg}.cli")
        except ModuleNotFoundError as e:
            if e.name == f"bulty.{pkg}.cli":
                continue
            raise
        mod.register(sub)
    return ap


def main(argv: list[str] | None = None) -> int:
    from bulty.errors import BultyError
    from bulty.kit import MissingCell, NoKit

    args = build_parser().parse_args(argv)
    from bulty import progress
    progress.QUIET = bool(getattr(args, "quiet", False))
    try:
        return int(args.func(args) or 0)
    except (BultyError, NoKit, MissingCell) as e:
        print(f"bulty: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
