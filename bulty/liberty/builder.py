"""From parse to model: lark callbacks that build Library/Group/Attr/... nodes.

``Builder`` is a lark Transformer. The parser runs it inline (lark calls it as
each rule is reduced, so no parse tree is ever held: a 70 MB ccsnoise file
would need several GB as a tree), but it works the same on a tree from
``Lark(..., parser="lalr").parse()``.

Each node records its span of the source text from the positions of its
first and last tokens (the grammar names its closing tokens for this), and
each child the span of text between it and the statement before it (its
"lead"), so that an unedited file is written back byte for byte.
"""
from __future__ import annotations

from lark import Token, Transformer

from bulty.errors import LibertySyntaxError
from bulty.liberty.model import Attr, ComplexAttr, Define, Group, Library


class Span:
    """An expression's extent in the source (its value is the source text)."""

    __slots__ = ("start_pos", "end_pos")

    def __init__(self, start: int, end: int) -> None:
        self.start_pos = start
        self.end_pos = end


def _new(cls):
    n = cls.__new__(cls)
    n.parent = None
    n._lead = None
    n._dirty = False
    return n


class Builder(Transformer):
    """Builds the model for one source ``text`` read from ``filename``."""

    def __init__(self, text: str, filename: str = "<string>") -> None:
        super().__init__(visit_tokens=False)
        self.text = text
        self.filename = filename

    # values -------------------------------------------------------------------
    def _raw(self, v) -> str:
        if isinstance(v, Token):
            return v.value
        return self.text[v.start_pos:v.end_pos]

    def binary(self, ch):
        return Span(ch[0].start_pos, ch[-1].end_pos)

    unary = binary
    parens = binary

    def arguments(self, ch):
        # values at even places, COMMA tokens (and a trailing None/COMMA) between
        raw = self._raw
        return [raw(v) for v in ch[0::2] if v is not None]

    # statements ----------------------------------------------------------------
    def _named(self, cls, name, last):
        """A node of ``cls`` named by token ``name``, spanning source text up to token ``last``."""
        n = _new(cls)
        n.name = name.value
        n._text = self.text
        n._start = name.start_pos
        n._end = last.end_pos
        return n

    def simple_attribute(self, ch):
        name, _colon, value, semi = ch
        n = self._named(Attr, name, semi or value)
        n._value = self._raw(value)
        return n

    def complex_attribute(self, ch):
        name, _lpar, args, rpar, semi = ch
        n = self._named(ComplexAttr, name, semi or rpar)
        n._values = args or []
        return n

    def define(self, ch):
        kw, _lpar, args, rpar, semi = ch
        args = args or []
        if len(args) != 3:
            line, col = self._where(kw.start_pos)
            raise LibertySyntaxError(
                f"{self.filename}:{line}:{col}: define needs 3 arguments "
                f"(attribute_name, group_name, attribute_type), got {len(args)}")
        n = _new(Define)
        n._values = args
        n._text = self.text
        n._start = kw.start_pos
        n._end = (semi or rpar).end_pos
        return n

    def group(self, ch):
        name, args = ch[0], ch[2]
        lbrace = ch[4]
        rbrace, semi = ch[-2], ch[-1]
        body = ch[5:-2]
        n = _new(Library if name.value == "library" else Group)
        n.type = name.value
        n._args = args or []
        n._text = self.text
        n._start = name.start_pos
        n._end = (semi or rbrace).end_pos
        n._body = prev = lbrace.end_pos
        for c in body:
            c.parent = n
            c._lead = (prev, c._start)
            prev = c._end
        n._tail = prev
        n.children = list(body)
        n._changed = False
        n._head_dirty = False
        if isinstance(n, Library):
            n.filename = None
            n.prefix = ""
            n.suffix = ""
        return n

    def start(self, ch):
        text = self.text
        libs = [c for c in ch if isinstance(c, Library)]
        others = [c for c in ch if not isinstance(c, Library)]
        if others or len(libs) != 1:
            bad = others[0] if others else (libs[1] if len(libs) > 1 else None)
            if bad is None:
                raise LibertySyntaxError(f"{self.filename}:1:1: no library group in the file")
            line, col = self._where(bad._start)
            what = f"a second library {bad.name!r}" if isinstance(bad, Library) \
                else f"{bad.kind} {getattr(bad, 'name', '') or getattr(bad, 'type', '')!s} outside the library group"
            raise LibertySyntaxError(f"{self.filename}:{line}:{col}: {what} (one library group a file)")
        lib = libs[0]
        lib.prefix = text[:lib._start]
        lib.suffix = text[lib._end:]
        lib._lead = None
        return lib

    def _where(self, pos: int) -> tuple[int, int]:
        line = self.text.count("\n", 0, pos) + 1
        col = pos - (self.text.rfind("\n", 0, pos) + 1) + 1
        return line, col
