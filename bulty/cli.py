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


class Parser(argparse.ArgumentParser):
    """argparse's parser (its subcommands' too), with a usage error as bad input: the one
    ``bulty: <subcommand>: <what>`` line and exit 2 of :func:`guarded`, no usage block."""

    def error(self, message: str):
        from bulty.errors import BultyError
        sub = self.prog.removeprefix("bulty").strip()
        raise BultyError(f"{sub}: {message}" if sub else message)


def build_parser() -> argparse.ArgumentParser:
    ap = Parser(prog="bulty", description=__doc__.splitlines()[0])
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
    return guarded(lambda: _run(build_parser().parse_args(argv)))


def _run(args) -> int:
    from bulty import progress
    progress.QUIET = bool(getattr(args, "quiet", False))
    return int(args.func(args) or 0)


def guarded(work) -> int:
    """``work()``'s exit code; bad input (bulty's own errors, a missing kit or cell, a file
    that cannot be opened) as one ``bulty: <what>`` line on stderr and exit 2, never a
    traceback: exit 1 is left to a model that misses."""
    from bulty.errors import BultyError
    from bulty.kit import MissingCell, NoKit
    try:
        return work()
    except (BultyError, NoKit, MissingCell) as e:
        print(f"bulty: {e}", file=sys.stderr)
    except OSError as e:
        # a file argparse's types did not see (one named inside another file, or gone since)
        where = e.filename if e.filename is not None else "?"
        print(f"bulty: {where}: {e.strerror or e}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
