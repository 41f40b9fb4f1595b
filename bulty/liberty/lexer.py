"""A fast lexer for lark, built from liberty.lark's own terminal definitions.

lark's contextual lexer spends most of a parse on bookkeeping (a Token and a
line count for every token, a separate match for each stretch of white space
or comment). ``FastLexer`` gives lark's LALR parser the same token stream for
far less:

- one regular expression, made of the grammar's terminals, matches the
  ignored text before a token (white space, comments, line continuations)
  together with the token, so a token is one ``match``;
- tokens are small ``Tok`` objects holding only what the parser and the
  builder use (type, value, start and end offsets);
- after a NAME (or ``define``), two shapes that fill most of a Liberty file
  are one token each (the fast path; liberty.lark declares both terminals):

  ARGLIST      an argument list of plain values, parentheses included,
               ``( v , v , ... )`` or ``()``, each ``v`` a STRING, NUMBER
               or NAME: ``values ("...", "...")``, ``cell ("x")``,
               ``timing ()``. Its value is the list of the values' texts.
  COLON_VALUE  a colon and one plain value that no binary operator follows:
               ``: "VGND"``, ``: 1.5``. Its value (and span) is the value's.

  The grammar takes each exactly where the same text read token by token
  may stand (arguments of a group, complex attribute or define; a simple
  attribute's value), so the model is the same. Anything else after a name
  (an expression, a trailing comma) is read token by token.

It mirrors the contextual lexer's one context rule: ``define`` is DEFINE
where the parser can take DEFINE, a NAME elsewhere. It keeps no line count:
a text it or the parser rejects is parsed again by the reference parser
(``bulty.liberty.parser``), whose error names line and column.
"""
from __future__ import annotations

import re

from lark.lexer import Lexer, PatternStr

# terminals of liberty.lark that the fast path refers to by name
ATOMS = ("STRING", "NUMBER", "NAME")        # a plain value
BINARY = ("PLUS", "MINUS", "STAR", "SLASH")   # the binary operators


class LexError(Exception):
    """Text the fast lexer does not take (the reference parser reports it)."""


class Tok:
    """A token for lark's parser: ``type``, ``value``, ``start_pos``, ``end_pos``."""

    __slots__ = ("type", "value", "start_pos", "end_pos")
    # read by lark only when it makes its end-of-input token or an error
    line = column = end_line = end_column = None

    def __init__(self, type: str, value, start_pos: int, end_pos: int) -> None:
        self.type = type
        self.value = value
        self.start_pos = start_pos
        self.end_pos = end_pos

    def __repr__(self):
        return f"Tok({self.type!r}, {self.value!r}, {self.start_pos}, {self.end_pos})"


def _plain_groups(rx: str) -> str:
    """``rx`` with its capturing groups made non-capturing (so that a match's
    last group is the terminal's own, and findall gives whole values)."""
    out, i, in_class = [], 0, False
    while i < len(rx):
        c = rx[i]
        if c == "\\":
            out.append(rx[i:i + 2])
            i += 2
            continue
        if in_class:
            if c == "]":
                in_class = False
        elif c == "[":
            in_class = True
            j = i + 1
            if rx[j:j + 1] == "^":
                j += 1
            if rx[j:j + 1] == "]":              # a ']' first in a class is literal
                j += 1
            out.append(rx[i:j])
            i = j
            continue
        elif c == "(" and rx[i + 1:i + 2] != "?":
            out.append("(?:")
            i += 1
            continue
        out.append(c)
        i += 1
    rx2 = "".join(out)
    if re.compile(rx2).groups:
        raise ValueError(f"cannot make the groups of {rx!r} non-capturing")
    return rx2


def _rx(t) -> str:
    return _plain_groups(t.pattern.to_regexp())


def _order(t):
    # lark's BasicLexer order: priority, then widest, then longest pattern, then name
    return (-t.priority, -t.pattern.max_width, -len(t.pattern.value), t.name)


class FastLexer(Lexer):
    """A lark ``Lexer`` (pass the class as ``Lark(..., lexer=FastLexer)``)."""

    __future_interface__ = 2

    def __init__(self, lexer_conf) -> None:
        flags = lexer_conf.g_regex_flags
        terms = sorted(lexer_conf.terminals, key=_order)
        by_name = {t.name: t for t in terms}
        ignore = [t for t in terms if t.name in lexer_conf.ignore]
        tokens = [t for t in terms if t.name not in lexer_conf.ignore]
        # a string terminal that a regexp terminal matches whole ('define' for
        # NAME) is not matched on its own: the regexp's token is retyped where
        # the parser takes it, as lark's contextual lexer does
        self.unless: dict[str, dict[str, str]] = {}
        plain = []
        for t in tokens:
            if isinstance(t.pattern, PatternStr):
                for r in tokens:
                    if (not isinstance(r.pattern, PatternStr) and r.priority == t.priority
                            and re.fullmatch(_rx(r), t.pattern.value, flags)):
                        self.unless.setdefault(r.name, {})[t.pattern.value] = t.name
                        break
                else:
                    plain.append(t)
            else:
                plain.append(t)
        # ignored text, taken whole (each piece atomic, as the lexer takes a
        # token); white space tried first, as the most common (the ignored
        # terminals start differently, so their order changes no match)
        ignore.sort(key=lambda t: re.match(_rx(t), " ", flags) is None)
        skip = "(?:" + "|".join(f"(?>{_rx(t)})" for t in ignore) + ")*+"
        alts = "|".join(f"(?P<{t.name}>{_rx(t)})" for t in plain)
        atom = "(?>" + "|".join(_rx(by_name[n]) for n in ATOMS) + ")"
        lpar, rpar, comma, colon = (_rx(by_name[n]) for n in ("LPAR", "RPAR", "COMMA", "COLON"))
        # what may continue an expression after a value: a binary operator
        ops = "|".join(_rx(by_name[n]) for n in BINARY)
        # ITEMS: from the first value's start to the last one's end
        arglist = f"{lpar}{skip}(?:(?P<ITEMS>{atom}(?:{skip}{comma}{skip}{atom})*+){skip})?{rpar}"
        colon_value = f"{colon}{skip}(?P<COLON_VALUE>{atom})(?={skip}(?!{ops}))"
        self.token_re = re.compile(f"{skip}(?:{alts})", flags)
        # after a NAME or DEFINE: a plain argument list, a colon and a plain
        # value that no operator follows, or any token
        self.name_re = re.compile(f"{skip}(?:(?P<ARGLIST>{arglist})|{colon_value}|{alts})", flags)
        # the values of ITEMS, one a match: each match starts where the last
        # ended (ITEMS holds no white space or comment before its first value
        # or after its last)
        self.item_re = re.compile(f"(?:{skip}{comma}{skip})?({atom})", flags)
        self.skip_re = re.compile(skip, flags)

    def lex(self, lexer_state, parser_state):
        src = lexer_state.text
        text, pos, end = src.text, src.start, src.end
        match = self.token_re.match
        name_match = self.name_re.match
        items = self.item_re.findall
        unless = self.unless
        T = Tok
        prev = None
        while True:
            if prev == "NAME" or prev == "DEFINE":
                m = name_match(text, pos, end)
            else:
                m = match(text, pos, end)
            if m is None:
                break
            kind = m.lastgroup
            s, pos = m.span(kind)               # (a lookahead ends no token)
            if kind == "ARGLIST":
                i = m.start("ITEMS")
                yield T(kind, items(text, i, m.end("ITEMS")) if i >= 0 else [], s, pos)
            else:
                value = text[s:pos]
                if kind in unless and value in unless[kind]:
                    other = unless[kind][value]
                    if other in parser_state.parse_conf.states[parser_state.position]:
                        kind = other
                yield T(kind, value, s, pos)
            prev = kind
        m = self.skip_re.match(text, pos, end)
        if m.end() != end:
            raise LexError(pos)
