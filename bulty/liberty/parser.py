"""Reading Liberty: the lark LALR parser of liberty.lark, run with the Builder.

``read(path)`` reads a ``.lib`` or ``.lib.gz`` file; ``parse(text)`` a string.
Both return a Library. A file that does not parse raises
LibertySyntaxError("<file>:<line>:<column>: ...").

A text is parsed by lark's LALR parser of the grammar, built once a process
(from lark's cache), fed by ``FastLexer`` (bulty.liberty.lexer: one regular
expression of the grammar's terminals, small tokens, an argument list of
plain values as one ARGLIST token, ``: value`` as one COLON_VALUE token) and
calling the Builder's inline callbacks, which build the model as each rule is
reduced. A text that this fast path rejects is parsed again the reference way
(lark's contextual lexer, the Builder as a lark transformer): that parse gives
the result or the error, with its line and column, exactly as before the fast
path existed.

Text is decoded as UTF-8 with ``surrogateescape`` (and written back the same
way), so any byte of any file comes back unchanged.
"""
from __future__ import annotations

import gc
import gzip
import os
from functools import lru_cache
from pathlib import Path

from lark import Lark
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken
from lark.lexer import LexerThread

from bulty.errors import LibertySyntaxError
from bulty.liberty.builder import Builder
from bulty.liberty.lexer import FastLexer, LexError
from bulty.liberty.model import Library

GRAMMAR = Path(__file__).with_name("liberty.lark")
ENCODING = "utf-8"
ERRORS = "surrogateescape"
FAST_ONLY = {"ARGLIST", "COLON_VALUE"}   # terminals only FastLexer makes: never named in an error


@lru_cache(maxsize=1)
def grammar_text() -> str:
    return GRAMMAR.read_text()


def _lark(builder: Builder | None) -> Lark:
    # the reference parser (errors, parse trees). lark's inline transformer is
    # fixed at construction, so one parser per parse; building it from the
    # grammar takes ~50 ms.
    return Lark(grammar_text(), parser="lalr", lexer="contextual",
                maybe_placeholders=True, transformer=builder)


def lark_parser() -> Lark:
    """A plain lark parser of the grammar (gives a parse tree; for inspection and tests)."""
    return _lark(None)


@lru_cache(maxsize=1)
def _fast_parser():
    """lark's LALR parser of the grammar with FastLexer, built once: (its
    frontend, its LALR parser, the grammar's rules); None if this lark is laid
    out otherwise than expected (then every text takes the reference path)."""
    # cache: lark keeps the analysed grammar (its LALR table) in a file of the
    # temporary folder, named by a hash of grammar, options and lark version,
    # and loads it in ~10 ms instead of analysing the grammar anew (~80 ms)
    lk = Lark(grammar_text(), parser="lalr", lexer=FastLexer, maybe_placeholders=True,
              cache=True)
    try:
        front = lk.parser
        lalr = front.parser.parser            # lark's LALR _Parser: parse_table, callbacks
        rules = front.parser_conf.rules
        lalr.parse_table, lalr.callbacks, front.lexer   # noqa: B018 - all there?
    except AttributeError:                              # pragma: no cover - another lark
        return None
    for rule in rules:
        # lark names a rule's origin with a Token (a str subclass with its own
        # __eq__): the parser looks it up once a reduction, a plain str is faster
        rule.origin.name = str(rule.origin.name)
    return front, lalr, rules


# The parse of a large file makes a million objects and frees next to none:
# the cyclic garbage collector, left on, would walk them all again and again
# as they grow (a quarter of the parse's time), so it is paused for the parse.
# Then it does not free, during the parse, the models (cyclic: parent and
# children) that the program dropped before: once that much text has been
# parsed with it paused, a parse starts with one full collection instead.
PAUSED_CHARS_BEFORE_COLLECT = 4_000_000
_paused_chars = 0


def _pause_collector(size: int) -> None:
    global _paused_chars
    if _paused_chars > PAUSED_CHARS_BEFORE_COLLECT:
        gc.collect()
        _paused_chars = 0
    _paused_chars += size
    gc.disable()


def _parse_fast(text: str, filename: str) -> Library | None:
    """The Library by the fast path, or None where it does not take the text."""
    fast = _fast_parser()
    if fast is None:                                    # pragma: no cover - another lark
        return None
    front, lalr, rules = fast
    builder = Builder(text, filename)
    parser = type(lalr)(lalr.parse_table, builder.callbacks(rules))
    collecting = gc.isenabled()
    if collecting:
        _pause_collector(len(text))
    try:
        return parser.parse(LexerThread.from_text(front.lexer, text), "start")
    except (UnexpectedInput, LexError, LibertySyntaxError):
        return None
    finally:
        if collecting:
            gc.enable()


def _parse_reference(text: str, filename: str) -> Library:
    """The Library by lark's contextual lexer and the Builder as its transformer
    (slower; its errors name line and column)."""
    builder = Builder(text, filename)
    try:
        return _lark(builder).parse(text)
    except UnexpectedInput as e:
        raise LibertySyntaxError(_message(e, text, filename)) from None


def parse(text: str, filename: str = "<string>") -> Library:
    """The Library of Liberty ``text`` (``filename`` only names it in errors)."""
    lib = _parse_fast(text, filename)
    if lib is None:
        lib = _parse_reference(text, filename)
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
    expected = sorted(set(getattr(e, "expected", None) or getattr(e, "allowed", None) or [])
                      - FAST_ONLY)
    exp = f" (expected {', '.join(expected)})" if expected else ""
    return f"{filename}:{line}:{col}: Liberty syntax error: {what}{exp}"
