"""From parse to model: lark callbacks that build Library/Group/Attr/... nodes.

``Builder`` is a lark Transformer: on a parse tree from
``Lark(..., parser="lalr").parse()`` it builds the model. For reading files
the parser does not make a tree (a 70 MB ccsnoise file would need several GB
as one): ``Builder.callbacks(rules)`` gives lark's LALR parser one plain
function per grammar rule, called as the rule is reduced, which builds the
same nodes directly from the parser's value stack (no Tree, no child
filtering, no placeholder lists).

Each node records its span of the source text from the positions of its
first and last tokens (the grammar names its closing tokens for this), and
each child the span of text between it and the statement before it (its
"lead"), so that an unedited file is written back byte for byte.
"""
from __future__ import annotations

from operator import itemgetter

from lark import Transformer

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


_new_attr = Attr.__new__
_new_complex = ComplexAttr.__new__


class Builder(Transformer):
    """Builds the model for one source ``text`` read from ``filename``."""

    def __init__(self, text: str, filename: str = "<string>") -> None:
        super().__init__(visit_tokens=False)
        self.text = text
        self.filename = filename

    # values -------------------------------------------------------------------
    def _raw(self, v) -> str:
        """The source text of a value: a token's own text, an expression's span."""
        if type(v) is Span:
            return self.text[v.start_pos:v.end_pos]
        return v.value

    def binary(self, ch):
        return Span(ch[0].start_pos, ch[-1].end_pos)

    unary = binary
    parens = binary

    def arguments(self, ch):
        # values at even places, COMMA tokens (and a trailing None/COMMA) between
        raw = self._raw
        return [raw(v) for v in ch[0::2] if v is not None]

    # statements ----------------------------------------------------------------
    def _attr(self, name, value, last) -> Attr:
        n = _new_attr(Attr)
        n.parent = None
        n._lead = None
        n._dirty = False
        n.name = name.value
        n._text = self.text
        n._start = name.start_pos
        n._end = last.end_pos
        n._value = self._raw(value)
        return n

    def _complex(self, name, args, last) -> ComplexAttr:
        n = _new_complex(ComplexAttr)
        n.parent = None
        n._lead = None
        n._dirty = False
        n.name = name.value
        n._text = self.text
        n._start = name.start_pos
        n._end = last.end_pos
        n._values = args or []
        return n

    def _define(self, kw, args, last) -> Define:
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
        n._end = last.end_pos
        return n

    def _group(self, name, args, lbrace, body, last) -> Group:
        """A group from its NAME token, arguments, LBRACE, statements and last token."""
        type_ = name.value
        is_lib = type_ == "library"
        n = _new(Library if is_lib else Group)
        n.type = type_
        n._args = args or []
        n._text = self.text
        n._start = name.start_pos
        n._end = last.end_pos
        n._body = prev = lbrace.end_pos
        if body:
            for c in body:
                c.parent = n
                c._lead = (prev, c._start)
                prev = c._end
            n.children = body
        else:
            n.children = []
        n._tail = prev
        n._changed = False
        n._head_dirty = False
        if is_lib:
            n.filename = None
            n.prefix = ""
            n.suffix = ""
        return n

    def _start(self, ch):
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

    # the Transformer's rules (children as lark gives them: tokens kept,
    # None for a missing optional part, statement* spread in place)
    def simple_attribute(self, ch):
        if len(ch) == 3:                    # NAME COLON_VALUE [SEMI]
            name, value, semi = ch
        else:                               # NAME COLON expression [SEMI]
            name, _colon, value, semi = ch
        return self._attr(name, value, semi or value)

    def complex_attribute(self, ch):
        name, args, close, semi = self._call(ch)
        return self._complex(name, args, semi or close)

    def define(self, ch):
        kw, args, close, semi = self._call(ch)
        return self._define(kw, args, semi or close)

    def _call(self, ch):
        """(name, arguments, closing token, SEMI or None) of a complex attribute or define."""
        if len(ch) == 3:                    # NAME ARGLIST [SEMI]
            return ch[0], list(ch[1].value), ch[1], ch[2]
        name, _lpar, args, rpar, semi = ch  # NAME LPAR [arguments] RPAR [SEMI]
        return name, args or [], rpar, semi

    def group(self, ch):
        if ch[1].type == "ARGLIST":         # NAME ARGLIST LBRACE statements RBRACE [SEMI]
            args, lbrace, body = list(ch[1].value), ch[2], ch[3:-2]
        else:                               # NAME LPAR [arguments] RPAR LBRACE ...
            args, lbrace, body = ch[2] or [], ch[4], ch[5:-2]
        return self._group(ch[0], args, lbrace, list(body), ch[-1] or ch[-2])

    def start(self, ch):
        return self._start(ch)

    def _where(self, pos: int) -> tuple[int, int]:
        line = self.text.count("\n", 0, pos) + 1
        col = pos - (self.text.rfind("\n", 0, pos) + 1) + 1
        return line, col

    # inline callbacks -------------------------------------------------------
    def callbacks(self, rules) -> dict:
        """lark parser callbacks, one a rule of ``rules`` (a Lark's compiled
        rules, as given with ``maybe_placeholders``), that build this text's
        model as the parser reduces: each gets the rule's matched values (the
        optional parts that are absent are left out, not None)."""
        return {rule: self._callback(rule) for rule in rules}

    def _callback(self, rule):
        origin = rule.origin.name
        names = [s.name for s in rule.expansion]
        size = len(names)

        def at(sym):
            # a symbol's place in the values; an absent one reads the None
            # that the callback appends (at index ``size``)
            return names.index(sym) if sym in names else size

        raw = self._raw
        if rule.alias in ("binary", "unary", "parens"):
            return lambda s: Span(s[0].start_pos, s[-1].end_pos)
        if rule.options.expand1 and size == 1:      # ?expression: term, ... of one symbol
            return itemgetter(0)
        if origin.startswith("__") and "_star_" in origin:
            # statements* / (COMMA expression)*: a list, extended left to right
            if names[0] != origin:
                if names == ["COMMA", "expression"]:
                    return lambda s: [raw(s[1])]
                if size == 1:
                    return list                     # [statement]
            elif names[1:] == ["COMMA", "expression"]:
                def more(s):
                    s[0].append(raw(s[2]))
                    return s[0]
                return more
            elif size == 2:
                def append(s):
                    s[0].append(s[1])
                    return s[0]
                return append
        elif origin == "arguments":
            if size >= 2 and names[1].startswith("__"):
                def args(s):
                    rest = s[1]
                    rest.insert(0, raw(s[0]))
                    return rest
                return args
            return lambda s: [raw(s[0])]
        elif origin == "simple_attribute":
            i_value = names.index("COLON_VALUE") if "COLON_VALUE" in names else at("expression")
            i_semi = at("SEMI")
            attr = self._attr

            def simple(s):
                s.append(None)
                return attr(s[0], s[i_value], s[i_semi] or s[i_value])
            return simple
        elif origin in ("complex_attribute", "define", "group"):
            # the arguments: an ARGLIST token (its value the list of the values'
            # texts, its end the closing parenthesis), ``arguments``' list, or none
            if "ARGLIST" in names:
                i_args = i_close = names.index("ARGLIST")
                listed = True
            else:
                i_args, i_close, listed = at("arguments"), at("RPAR"), False
            i_semi = at("SEMI")
            if origin == "group":
                stars = [n for n in names if n.startswith("__")]
                i_lbrace, i_rbrace = at("LBRACE"), at("RBRACE")
                i_body = at(stars[0]) if stars else size
                group = self._group

                def group_(s):
                    s.append(None)
                    a = s[i_args]
                    return group(s[0], a.value if listed else a, s[i_lbrace], s[i_body],
                                 s[i_semi] or s[i_rbrace])
                return group_
            make = self._complex if origin == "complex_attribute" else self._define

            def complex_(s):
                s.append(None)
                a = s[i_args]
                return make(s[0], a.value if listed else a, s[i_semi] or s[i_close])
            return complex_
        elif origin == "start":
            start = self._start
            return lambda s: start(s[0] if s else [])
        raise ValueError(f"no inline callback for grammar rule {rule}")
