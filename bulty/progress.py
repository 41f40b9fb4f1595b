"""Progress lines on stderr for commands that run longer than a few seconds.

A step announces itself before it starts (``say``); ``--quiet`` on a command
turns them off (``QUIET``). The characterisation pool prints its own counts
(bulty.char.pool.Progress).
"""
from __future__ import annotations

import sys

QUIET = False


def say(label: str, message: str) -> None:
    """``<label>: <message>`` on stderr, unless quiet."""
    if not QUIET:
        print(f"{label}: {message}", file=sys.stderr, flush=True)
