"""Reading Liberty: the lark LALR parser of liberty.lark, run with the Builder.

``read(path)`` reads a ``.lib`` or ``.lib.gz`` file; ``parse(text)`` a string.
Both return a Library. A file that does not parse raises
LibertySyntaxError("<file>:<line>:<column>: ...").

Text is decoded as UTF-8 with ``surrogateescape`` (and written back the same
way), so any byte of any file comes back unchanged.
"""
from __future__ import annotations

import gzip
import os
from functools import lru_cache
from pathlib import Path

from lark import Lark
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from bulty.errors import LibertySyntaxError
from bulty.liberty.builder import Builder
from bulty.liberty.model import Library

GRAMMAR = Path(__file__).with_name("liberty.lark")
ENCODING = "utf-8"
ERRORS = "surrogateescape"


@lru_cache(maxsize=1)
def grammar_text() -> str:
    return GRAMMAR.read_text()


def _lark(builder: Builder | None) -> Lark:
    # lark's inline transformer is fixed at construction, so one parser per
    # parse; building it from the grammar takes ~50 ms.
    return Lark(grammar_text(), parser="lalr", lexer="contextual",
                maybe_placeholders=True, transformer=builder)


def lark_parser() -> Lark:
    """A plain lark parser of the grammar (gives a parse tree; for inspection and tests)."""
    return _lark(None)


def parse(text: str, filename: str = "<string>") -> Library:
    """The Library of Liberty ``text`` (``filename`` only names it in errors)."""
    builder = Builder(text, filename)
    try:
        lib = _lark(builder).parse(text)
    except UnexpectedInput as e:
        raise LibertySyntaxError(_message(e, text, filename)) from None
    lib.filename = filename
    return lib


def read_text(path: str | os.PathLike) -> str:
    """The text of a Liberty file, gunzipped if it is gzip (by content, not name)."""
    data = Path(path).read_bytes()
    if data[:2] == b"\x1f\x8b":
        data = gzip.decompress(data)
    return data.decode(ENCODING, ERRORS)


def read(path: str | os.PathLike) -> Library:
    """The Library of a ``.lib`` (or gzipped ``.lib.gz``) file."""
    lib = parse(read_text(path), str(path))
    return lib


def _message(e: UnexpectedInput, text: str, filename: str) -> str:
    tok = getattr(e, "token", None)
    if (isinstance(e, UnexpectedEOF) or getattr(e, "line", -1) in (-1, None)
            or (tok is not None and tok.type == "$END")):
        line = text.count("\n") + 1
        col = len(text) - (text.rfind("\n") + 1) + 1
        what = "unexpected end of file"
    else:
        line, col = e.line, e.column
        if isinstance(e, UnexpectedCharacters):
            what = f"unexpected character {text[e.pos_in_stream]!r}"
        elif isinstance(e, UnexpectedToken):
            what = f"unexpected {tok.type} {tok.value!r}"
        else:
            what = "syntax error"
    expected = sorted(getattr(e, "expected", None) or getattr(e, "allowed", None) or [])
    exp = f" (expected {', '.join(expected)})" if expected else ""
    return f"{filename}:{line}:{col}: Liberty syntax error: {what}{exp}"
