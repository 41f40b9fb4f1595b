"""Checking bulty's reading against a second, independent Liberty reader.

liberty-parser (PyPI ``liberty-parser``, ``import liberty.parser``) is a
recursive-descent reader (no grammar generator) with its own lexer and value types. ``diff`` walks two
trees, each either a bulty model or a liberty-parser ``Group``, in parallel
and lists where they differ, by path; ``[]`` means structurally equal.

Both sides are brought to one canonical form. liberty-parser keeps a group's
attributes, defines and sub-groups in three separate lists, so the order
*between* those kinds is not compared (the order within each is). Values:
a string is its text between the quotes; a number a float; a number with a
unit (``1ns``) a float and the unit; a name (``A[3:0]`` included) its text;
an expression its text without white space. A complex attribute is the
list of its arguments.
"""
from __future__ import annotations

import re
from typing import Any, Iterator

from bulty.liberty.model import Attr, ComplexAttr, Define, Group, Node

_NUM = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")
_NUM_UNIT = re.compile(r"^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)([A-Za-z]+)$")


def read_peer(path) -> Any:
    """liberty-parser's tree of a Liberty file (gunzipped if need be)."""
    from liberty.parser import parse_liberty
    from bulty.liberty.parser import read_text
    return parse_liberty(read_text(path))


# -- canonical values ---------------------------------------------------------------

def canon_raw(raw: str):
    """A bulty raw value in canonical form."""
    if raw.startswith('"'):
        return ("s", raw[1:-1])
    s = raw.strip()
    if _NUM.match(s):
        return ("n", float(s))
    m = _NUM_UNIT.match(s)
    if m:
        return ("u", float(m.group(1)), m.group(4))
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.$]*(\[[0-9]+(:[0-9]+)?\])?", s):
        return ("id", s)
    return ("e", re.sub(r"\s+", "", s))


def canon_peer(v):
    """A liberty-parser value in canonical form."""
    from liberty.types import ArithExpression, EscapedString, NameBitSelection, WithUnit
    if isinstance(v, EscapedString):
        return ("s", v.value)
    if isinstance(v, bool):
        return ("id", str(v))
    if isinstance(v, (int, float)):
        return ("n", float(v))
    if isinstance(v, WithUnit):
        return ("u", float(v.value), v.unit)
    if isinstance(v, ArithExpression):
        return ("e", re.sub(r"\s+", "", v.value))
    if isinstance(v, NameBitSelection):
        return ("id", str(v))
    if isinstance(v, str):
        s = v.strip()
        if _NUM.match(s):
            return ("n", float(s))
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.$]*(\[[0-9]+(:[0-9]+)?\])?", s):
            return ("id", s)
        return ("e", re.sub(r"\s+", "", s))
    if isinstance(v, list):
        return ("list", tuple(canon_peer(x) for x in v))
    return ("?", repr(v))


# -- a uniform view of a group ------------------------------------------------------

def _view(g) -> tuple[str, tuple, list, list, list]:
    """(type, args, attributes[(name, value)], defines[(a, g, t)], groups)."""
    if isinstance(g, Node):
        attrs, defs, groups = [], [], []
        for c in g.children:
            if isinstance(c, Group):
                groups.append(c)
            elif isinstance(c, Attr):
                attrs.append((c.name, canon_raw(c.value)))
            elif isinstance(c, ComplexAttr):
                attrs.append((c.name, ("list", tuple(canon_raw(v) for v in c.values))))
            elif isinstance(c, Define):
                defs.append((c.attribute_name, c.group_name, c.attribute_type))
        return g.type, tuple(canon_raw(a) for a in g.args), attrs, defs, groups
    attrs = []
    for a in g.attributes:
        attrs.append((a.name, canon_peer(a.value)))
    defs = [(str(d.attribute_name), str(d.group_name), str(d.attribute_type)) for d in g.defines]
    return g.group_name, tuple(canon_peer(a) for a in g.args), attrs, defs, list(g.groups)


def _label(gtype: str, args: tuple) -> str:
    return f"{gtype}(" + ",".join(str(a[1]) if len(a) > 1 else str(a) for a in args) + ")"


def diff(a, b, limit: int = 20) -> list[str]:
    """Where trees ``a`` and ``b`` differ (at most ``limit`` places), as paths:
    ``library(x)/cell(y)/pin(D)/timing[1]/related_pin: ('s','GATE') != ('s','D')``."""
    out: list[str] = []
    for d in _diff(a, b, "", 0):
        out.append(d)
        if len(out) >= limit:
            break
    return out


def _diff(a, b, path: str, nth: int) -> Iterator[str]:
    ta, aa, attrs_a, defs_a, groups_a = _view(a)
    tb, ab, attrs_b, defs_b, groups_b = _view(b)
    here = _label(ta, aa) + (f"[{nth}]" if nth else "")
    here = f"{path}/{here}" if path else here
    if ta != tb or aa != ab:
        yield f"{here}: group {_label(ta, aa)} != {_label(tb, ab)}"
        return
    if defs_a != defs_b:
        yield f"{here}: defines differ: {len(defs_a)} vs {len(defs_b)}"
    for i in range(max(len(attrs_a), len(attrs_b))):
        x = attrs_a[i] if i < len(attrs_a) else None
        y = attrs_b[i] if i < len(attrs_b) else None
        if x != y:
            name = (x or y)[0]
            yield f"{here}/{name}: {x[1] if x else '(absent)'} != {y[1] if y else '(absent)'}"
    if len(groups_a) != len(groups_b):
        yield f"{here}: {len(groups_a)} groups != {len(groups_b)}"
    count: dict[tuple, int] = {}
    for ga, gb in zip(groups_a, groups_b):
        key = _view_key(ga)
        nth = count.get(key, 0)
        count[key] = nth + 1
        yield from _diff(ga, gb, here, nth)


def _view_key(g) -> tuple:
    if isinstance(g, Node):
        return (g.type, tuple(g.args))
    return (g.group_name, tuple(str(x) for x in g.args))


def equal(a, b) -> bool:
    """True when the two trees are structurally equal."""
    return not diff(a, b, limit=1)
