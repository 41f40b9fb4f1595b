"""Writing Liberty: a model back to text, and to a file atomically.

An unedited Library renders as its source text byte for byte; edited nodes
are rendered anew (see bulty.liberty.model). Files are written with
bulty.fsutil.write_atomic (a temporary file beside the target, then a
rename), gzipped when the target's name ends in ``.gz``.
"""
from __future__ import annotations

import gzip
import os
from pathlib import Path

from bulty.fsutil import write_atomic
from bulty.liberty.model import Node
from bulty.liberty.parser import ENCODING, ERRORS


def render(node: Node, indent: str = "") -> str:
    """The Liberty text of a node (a Library gives the whole file)."""
    return node.render(indent)


def to_bytes(node: Node) -> bytes:
    return render(node).encode(ENCODING, ERRORS)


def write(node: Node, path: str | os.PathLike) -> Path:
    """Write ``node`` (normally a Library) to ``path``, atomically; gzip for ``*.gz``."""
    data = to_bytes(node)
    if str(path).endswith(".gz"):
        data = gzip.compress(data, mtime=0)
    return write_atomic(path, data)
