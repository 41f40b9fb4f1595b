"""Argument types of the command line: what a named input must be before any work starts.

argparse calls a type on each value as it parses. These raise
:class:`bulty.errors.BultyError` (argparse lets it through), so ``bulty.cli.main``
prints the one ``bulty: <file>: <what>`` or ``bulty: <cell>: <what>`` line and
exits 2 before a run folder, a report or a Liberty file is written.
"""
from __future__ import annotations

import os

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
