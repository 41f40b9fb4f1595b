"""Argument types of the command line: what a named input must be before any work starts.

argparse calls a type on each value as it parses. The input types raise
:class:`bulty.errors.BultyError` (argparse lets it through), so ``bulty.cli.main``
prints the one ``bulty: <file>: <what>`` or ``bulty: <cell>: <what>`` line; the
value types (a count, a factor, an output path) raise argparse's own
``ArgumentTypeError``, which the parser turns into ``bulty: <command>: argument
<option>: <value>: <what>``. Either way the exit is 2, before a run folder, a
report or a Liberty file is written, and before any ngspice run.
"""
from __future__ import annotations

import argparse
import math
import os
from pathlib import Path

from bulty.errors import BultyError


def input_file(text: str) -> str:
    """A file the command reads: it must exist, be a file and be readable."""
    if not os.path.exists(text):
        raise BultyError(f"{text}: no such file")
    if not os.path.isfile(text):
        raise BultyError(f"{text}: not a file")
    if not os.access(text, os.R_OK):
        raise BultyError(f"{text}: cannot be read")
    return text


def described_cell(text: str) -> str:
    """A cell bulty characterises: one that bulty.char.cells describes."""
    from bulty.char.cells import spec
    spec(text)
    return text


def _nearest_existing(path: Path) -> Path:
    """``path`` itself or the nearest of its parents that exists (the folder a write starts from)."""
    p = path
    while not p.exists() and p != p.parent:
        p = p.parent
    return p


def _can_make_under(text: str, path: Path) -> None:
    """``path``'s folder exists or can be made: its nearest existing ancestor is a folder we may write in."""
    base = _nearest_existing(path.parent if path.parent != Path("") else Path("."))
    if not base.is_dir():
        raise argparse.ArgumentTypeError(f"{text}: {base} is a file, not a folder: nothing can be written under it")
    if not os.access(base, os.W_OK | os.X_OK):
        raise argparse.ArgumentTypeError(f"{text}: {base} cannot be written in")


def output_file(text: str) -> str:
    """A file the command writes: not a folder, and its folder exists or can be made.
    Checked as argparse parses, so a path under a regular file (``README.md/x.lib``) stops
    the command before any ngspice run, not after it."""
    path = Path(text)
    if path.is_dir():
        raise argparse.ArgumentTypeError(f"{text}: is a folder, not a file")
    _can_make_under(text, path)
    return text


def output_folder(text: str) -> str:
    """A folder the command writes into: not a file, and it exists or can be made."""
    path = Path(text)
    if path.exists() and not path.is_dir():
        raise argparse.ArgumentTypeError(f"{text}: is a file, not a folder")
    _can_make_under(text, path / "x")
    return text


def count(text: str) -> int:
    """A number of things (ngspice processes at once, intervals per axis): a whole number of
    at least 1."""
    try:
        n = int(text)
    except ValueError:
        n = 0
    if n < 1:
        raise argparse.ArgumentTypeError(f"{text}: not a whole number of at least 1")
    return n


def factor(text: str) -> float:
    """A derating factor: a finite number above zero. A Liberty holding nan or inf is read
    by OpenSTA without a word, and a zero or negative factor makes every delay zero or
    negative: neither is a derated model."""
    try:
        x = float(text)
    except ValueError:
        x = math.nan
    if not (math.isfinite(x) and x > 0):
        raise argparse.ArgumentTypeError(f"{text}: not a finite number above zero")
    return x
