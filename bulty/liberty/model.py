"""The Liberty model: Library, Group, Attr, ComplexAttr and Define nodes.

Nodes read from a file keep the exact span of source text they came from.
Writing a node that was not edited gives back that text byte for byte; an
edited node is re-rendered alone, with the indentation of its siblings, and
everything around it (white space, comments, line continuations, the style of
every other statement) is kept verbatim.

Values are kept as raw Liberty text: ``'"D"'`` (with its quotes),
``'1.5000000000'``, ``'VDD*0.5'``. ``quote()``/``unquote()`` convert.

Building from scratch (the characterisation writer does this)::

    from bulty.liberty.model import Group, Attr, ComplexAttr, quote, table_args

    timing = Group("timing", [], children=[
        Attr("related_pin", quote("GATE")),
        Attr("timing_type", quote("setup_falling")),
        Group("rise_constraint", [quote("vio_3_3_1")], children=[
            ComplexAttr("index_1", table_args([0.01, 0.5, 1.5])),
            ComplexAttr("index_2", table_args([0.01, 0.5, 1.5])),
            ComplexAttr("values", table_args([[0.19, 0.28, 0.31],
                                              [0.10, 0.19, 0.22],
                                              [0.05, 0.13, 0.16]])),
        ]),
    ])
    pin = lib.cell("sky130_fd_sc_hd__dlxtp_1").group("pin", "D")
    pin.add(timing)                 # appended; indented like pin's children
    text = timing.render("            ")   # or render a node on its own

``render(indent)`` gives the node's text, every line starting with
``indent``, one more step (4 spaces) per nesting level, tables written as the
kit writes them (``values("a, b", \\`` then one row a line). A Library
(``Library("name", children=[...])``) renders as a whole file.

Finding and editing::

    cell = lib.cell("sky130_fd_sc_hd__dlxtp_1")      # LibertyError if absent
    for t in cell.group("pin", "D").groups("timing"):
        t.value("related_pin")                        # 'GATE' (unquoted)
        t.attr("timing_type")                         # the Attr node
        tab = t.group("rise_constraint")
        tab.table("values")                           # [[float, ...], ...]
        tab.set_table("values", rows)                 # "%.10f" like the kit
    cell.set("area", "15.0")                          # edit or add an attribute
    cell.remove(cell.group("pin", "D"))               # drop a child
"""
from __future__ import annotations

import copy
from typing import Iterable, Iterator, Sequence

from bulty.errors import BultyError

STEP = "    "          # one indentation level, as the kit writes it
FLOAT_FORMAT = "%.10f"  # how the kit writes table numbers


class LibertyError(BultyError):
    """A Liberty file that parses but cannot be used as asked (a missing cell,
    headers that disagree, a duplicate cell); the message names what."""


# -- values ----------------------------------------------------------------

def quote(s: str) -> str:
    """A Liberty string: ``quote('D') == '"D"'``."""
    return '"' + s.replace("\\", "\\\\").replace('"', '\\"') + '"'


def unquote(raw: str) -> str:
    """The text of a raw value: a string loses its quotes; anything else is kept."""
    if len(raw) >= 2 and raw[0] == '"' and raw[-1] == '"':
        s = raw[1:-1]
        if "\\" in s:
            s = _unescape(s)
        return s
    return raw


def _unescape(s: str) -> str:
    out, i = [], 0
    while i < len(s):
        c = s[i]
        if c == "\\" and i + 1 < len(s):
            n = s[i + 1]
            if n == "\n":                      # a continuation inside a string
                i += 2
                continue
            if n == "\r" and s[i + 2:i + 3] == "\n":
                i += 3
                continue
            out.append(n)
            i += 2
            continue
        out.append(c)
        i += 1
    return "".join(out)


def floats_of(raw: str) -> list[float]:
    """The numbers of one table argument: ``'"0.01, 0.5, 1.5"'`` -> [0.01, 0.5, 1.5]."""
    s = unquote(raw).strip()
    if not s:
        return []
    return [float(x) for x in s.replace(",", " ").split()]


def format_floats(xs: Iterable[float], fmt: str = FLOAT_FORMAT) -> str:
    """One table row as a raw Liberty string: ``'"0.0100000000, 0.5000000000"'``."""
    return '"' + ", ".join(fmt % x for x in xs) + '"'


def table_args(data, fmt: str = FLOAT_FORMAT) -> list[str]:
    """Arguments of an ``index_N``/``values`` attribute: a flat list of numbers
    gives one string, a list of rows gives one string per row."""
    data = [list(r) if _is_seq(r) else r for r in (data.tolist() if hasattr(data, "tolist") else data)]
    if data and isinstance(data[0], list):
        return [format_floats(r, fmt) for r in data]
    return [format_floats(data, fmt)]


def _is_seq(x) -> bool:
    return hasattr(x, "__len__") and not isinstance(x, (str, bytes))


# -- nodes -------------------------------------------------------------------

class Node:
    """A statement of a Liberty file.

    ``_text`` is the whole source text the node was read from (shared, not
    copied), ``_start``/``_end`` its span there; a node made from scratch has
    ``_text`` None. ``_lead`` is what comes before the node inside its parent:
    a (start, end) span of the source, an explicit string, or None (a new
    line at the siblings' indentation). ``_dirty`` says the node's own text
    must be rendered anew.
    """

    __slots__ = ("parent", "_text", "_start", "_end", "_lead", "_dirty")
    kind = "node"

    def __init__(self) -> None:
        self.parent: Group | None = None
        self._text: str | None = None
        self._start = self._end = 0
        self._lead = None
        self._dirty = True

    # source -----------------------------------------------------------
    @property
    def source(self) -> str | None:
        """The node's original text, or None for a node made from scratch."""
        return None if self._text is None else self._text[self._start:self._end]

    @property
    def line(self) -> int | None:
        """1-based line of the node's start in its source (None if made from scratch)."""
        if self._text is None:
            return None
        return self._text.count("\n", 0, self._start) + 1

    def _touch(self) -> None:
        """Mark this node for re-rendering and its ancestors as changed."""
        self._dirty = True
        p = self.parent
        while p is not None and not p._changed:
            p._changed = True
            p = p.parent

    def is_edited(self) -> bool:
        return self._dirty

    # rendering --------------------------------------------------------
    def render(self, indent: str = "") -> str:
        """The node as Liberty text, every line starting with ``indent``
        (an unedited node read from a file gives its source text)."""
        out: list[str] = [indent]
        self._emit(out, indent)
        return "".join(out)

    def _emit(self, out: list[str], indent: str) -> None:   # pragma: no cover - abstract
        raise NotImplementedError

    def clone(self):
        """A deep copy with no parent (source spans kept, so unedited parts stay verbatim)."""
        c = copy.copy(self)
        c.parent = None
        return c

    def path(self) -> str:
        """Where the node is: ``library(x)/cell(y)/pin(D)/timing()/related_pin``."""
        parts = []
        n = self
        while n is not None:
            parts.append(n._label())
            n = n.parent
        return "/".join(reversed(parts))

    def _label(self) -> str:
        return self.kind


class Attr(Node):
    """A simple attribute ``name : value ;`` with ``value`` as raw text."""

    __slots__ = ("name", "_value")
    kind = "attr"

    def __init__(self, name: str, value: str) -> None:
        super().__init__()
        self.name = name
        self._value = str(value)

    @property
    def value(self) -> str:
        return self._value

    @value.setter
    def value(self, raw: str) -> None:
        self._value = str(raw)
        self._touch()

    @property
    def text(self) -> str:
        """The value without quotes."""
        return unquote(self._value)

    def float(self) -> float:
        return float(self.text)

    def _emit(self, out, indent):
        if not self._dirty:
            out.append(self._text[self._start:self._end])
        else:
            out.append(f"{self.name} : {self._value};")

    def _label(self):
        return self.name

    def __repr__(self):
        return f"Attr({self.name!r}, {self._value!r})"


class ComplexAttr(Node):
    """A complex attribute ``name (v1, v2, ...) ;`` with raw argument texts."""

    __slots__ = ("name", "_values")
    kind = "complex"

    def __init__(self, name: str, values: Sequence[str] = ()) -> None:
        super().__init__()
        self.name = name
        self._values = [str(v) for v in values]

    @property
    def values(self) -> list[str]:
        """The raw arguments (a copy: assign to change them)."""
        return list(self._values)

    @values.setter
    def values(self, raws: Sequence[str]) -> None:
        self._values = [str(v) for v in raws]
        self._touch()

    def floats(self) -> list[float]:
        """All numbers of all arguments, flattened (index_N, a one-row values)."""
        return [x for v in self._values for x in floats_of(v)]

    def rows(self) -> list[list[float]]:
        """One list of numbers per argument (the rows of a values table)."""
        return [floats_of(v) for v in self._values]

    def set_floats(self, data, fmt: str = FLOAT_FORMAT) -> None:
        """Set numbers: a flat list gives one string, a list of rows one string a row."""
        self.values = table_args(data, fmt)

    def _emit(self, out, indent):
        if not self._dirty:
            out.append(self._text[self._start:self._end])
            return
        if len(self._values) > 1 and all(v.startswith('"') for v in self._values):
            sep = ", \\\n" + indent + STEP
        else:
            sep = ", "
        out.append(f"{self.name}(" + sep.join(self._values) + ");")

    def _label(self):
        return self.name

    def __repr__(self):
        return f"ComplexAttr({self.name!r}, {self._values!r})"


class Define(Node):
    """``define (attribute_name, group_name, attribute_type) ;``."""

    __slots__ = ("_values",)
    kind = "define"
    name = "define"

    def __init__(self, attribute_name: str, group_name: str, attribute_type: str) -> None:
        super().__init__()
        self._values = [attribute_name, group_name, attribute_type]

    @property
    def values(self) -> list[str]:
        return list(self._values)

    @property
    def attribute_name(self) -> str:
        return unquote(self._values[0])

    @property
    def group_name(self) -> str:
        return unquote(self._values[1])

    @property
    def attribute_type(self) -> str:
        return unquote(self._values[2])

    def _emit(self, out, indent):
        if not self._dirty:
            out.append(self._text[self._start:self._end])
        else:
            out.append("define(" + ",".join(self._values) + ");")

    def _label(self):
        return f"define({self.attribute_name},{self.group_name})"

    def __repr__(self):
        return "Define(" + ", ".join(repr(v) for v in self._values) + ")"


class Group(Node):
    """A group ``type (args) { children }``.

    ``type`` is the group's Liberty type (``cell``, ``pin``, ``timing``,
    ``cell_rise``...), ``args`` its raw arguments, ``name`` the first argument
    unquoted. For a group read from a file, ``_body`` is the position just
    after ``{`` and ``_tail`` the end of its last original statement: the text
    from there to the group's end (white space, comments, ``}``) is kept.
    """

    __slots__ = ("type", "_args", "children", "_body", "_tail", "_changed", "_head_dirty")
    kind = "group"

    def __init__(self, type: str, args: Sequence[str] = (), children: Iterable[Node] = ()) -> None:
        super().__init__()
        self.type = type
        self._args = [str(a) for a in args]
        self.children: list[Node] = []
        self._body = self._tail = 0
        self._changed = True
        self._head_dirty = True
        for c in children:
            self.add(c)

    # arguments ------------------------------------------------------------
    @property
    def args(self) -> list[str]:
        return list(self._args)

    @args.setter
    def args(self, raws: Sequence[str]) -> None:
        self._args = [str(a) for a in raws]
        self._head_dirty = True
        self._changed = True
        self._touch_up()

    @property
    def name(self) -> str | None:
        """The first argument without quotes (None for a group with no argument)."""
        return unquote(self._args[0]) if self._args else None

    def rename(self, name: str) -> None:
        """Set the first argument to the string ``name``."""
        self.args = [quote(name)] + self._args[1:]

    def _touch_up(self) -> None:
        p = self.parent
        while p is not None and not p._changed:
            p._changed = True
            p = p.parent

    def _touch(self) -> None:      # a change of children: the body is re-assembled
        self._changed = True
        self._touch_up()

    def is_edited(self) -> bool:
        return self._head_dirty or self._changed

    # finding ----------------------------------------------------------------
    def __iter__(self) -> Iterator[Node]:
        return iter(self.children)

    def __len__(self) -> int:
        return len(self.children)

    def groups(self, type: str | None = None, name: str | None = None) -> list["Group"]:
        """Child groups, of one type and first argument (unquoted) if given."""
        return [c for c in self.children if isinstance(c, Group)
                and (type is None or c.type == type) and (name is None or c.name == name)]

    def group(self, type: str, name: str | None = None) -> "Group | None":
        """The first child group of that type (and name), or None."""
        for c in self.children:
            if isinstance(c, Group) and c.type == type and (name is None or c.name == name):
                return c
        return None

    def attrs(self, name: str | None = None) -> list[Node]:
        """Child attributes (simple and complex, and defines), by name if given."""
        return [c for c in self.children if not isinstance(c, Group)
                and (name is None or c.name == name)]

    def attr(self, name: str) -> "Attr | ComplexAttr | None":
        """The first child attribute (simple or complex) called ``name``, or None."""
        for c in self.children:
            if isinstance(c, (Attr, ComplexAttr)) and c.name == name:
                return c
        return None

    def value(self, name: str, default: str | None = None) -> str | None:
        """The unquoted value of simple attribute ``name`` (``default`` if absent)."""
        a = self.attr(name)
        return a.text if isinstance(a, Attr) else default

    def defines(self) -> list[Define]:
        return [c for c in self.children if isinstance(c, Define)]

    def walk(self) -> Iterator[Node]:
        """This group and every node below it, depth first, in file order."""
        stack: list[Node] = [self]
        while stack:
            n = stack.pop()
            yield n
            if isinstance(n, Group):
                stack.extend(reversed(n.children))

    # tables -----------------------------------------------------------------
    def table(self, name: str = "values") -> list[list[float]]:
        """The rows of complex attribute ``name`` as floats (one row a string)."""
        a = self._complex(name)
        return a.rows()

    def floats(self, name: str) -> list[float]:
        """All the numbers of complex attribute ``name`` (e.g. ``index_1``), flattened."""
        return self._complex(name).floats()

    def set_table(self, name: str, data, fmt: str = FLOAT_FORMAT) -> ComplexAttr:
        """Set (or add) complex attribute ``name`` to numbers: a flat list or rows."""
        a = self.attr(name)
        if a is None:
            a = ComplexAttr(name, table_args(data, fmt))
            self.add(a)
        elif isinstance(a, ComplexAttr):
            a.set_floats(data, fmt)
        else:
            raise LibertyError(f"{self.path()}: {name} is a simple attribute, not a table")
        return a

    def _complex(self, name: str) -> ComplexAttr:
        a = self.attr(name)
        if not isinstance(a, ComplexAttr):
            raise LibertyError(f"{self.path()}: no complex attribute {name}")
        return a

    # editing ------------------------------------------------------------------
    def set(self, name: str, raw: str) -> Attr:
        """Set simple attribute ``name`` to the raw value (added at the end if absent)."""
        a = self.attr(name)
        if isinstance(a, Attr):
            a.value = raw
            return a
        if a is not None:
            raise LibertyError(f"{self.path()}: {name} is a complex attribute")
        return self.add(Attr(name, raw))

    def add(self, node: Node, index: int | None = None) -> Node:
        """Insert ``node`` (at ``index``, default at the end) and return it."""
        if node.parent is not None:
            raise ValueError(f"{node.path()} already has a parent: clone() it or remove it first")
        node.parent = self
        if index is None:
            self.children.append(node)
        else:
            self.children.insert(index, node)
        self._touch()
        return node

    def remove(self, what: "Node | str") -> Node:
        """Remove a child node, or the first attribute called ``what``; return it."""
        node = self.attr(what) if isinstance(what, str) else what
        if node is None or node.parent is not self:
            raise LibertyError(f"{self.path()}: no child {what!r} to remove")
        self.children.remove(node)
        node.parent = None
        node._lead = None          # its leading text (and comments) went with it
        self._touch()
        return node

    def clone(self) -> "Group":
        c = copy.copy(self)
        c.parent = None
        c.children = []
        for ch in self.children:
            k = ch.clone()
            k.parent = c
            c.children.append(k)
        c._args = list(self._args)
        return c

    # rendering ----------------------------------------------------------------
    def _head(self) -> str:
        if self._args:
            return f"{self.type} (" + ", ".join(self._args) + ") {"
        return f"{self.type} () {{"

    def _child_indent(self, indent: str) -> str:
        for c in self.children:
            lead = c._lead
            if isinstance(lead, tuple):
                s = c._text[lead[0]:lead[1]]
                k = s.rfind("\n")
                if k >= 0 and not s[k + 1:].strip():
                    return s[k + 1:]
        return indent + STEP

    def _emit(self, out, indent):
        if not (self._head_dirty or self._changed or self._dirty):
            out.append(self._text[self._start:self._end])
            return
        src = self._text
        if src is not None and not self._head_dirty:
            out.append(src[self._start:self._body])
        else:
            out.append(self._head())
        inner = None
        for c in self.children:
            lead = c._lead
            if isinstance(lead, tuple):
                s = c._text[lead[0]:lead[1]]
                k = s.rfind("\n")
                ci = s[k + 1:] if k >= 0 and not s[k + 1:].strip() else None
                if ci is None:
                    if inner is None:
                        inner = self._child_indent(indent)
                    ci = inner
                out.append(s)
            elif isinstance(lead, str):
                out.append(lead)
                k = lead.rfind("\n")
                ci = lead[k + 1:] if k >= 0 else (inner or self._child_indent(indent))
            else:
                if inner is None:
                    inner = self._child_indent(indent)
                ci = inner
                out.append("\n" + ci)
            c._emit(out, ci)
        if src is not None:
            tail = src[self._tail:self._end]
            if "\n" not in tail and self.children and self._tail == self._body:
                tail = "\n" + indent + tail.lstrip()
            out.append(tail)
        else:
            out.append("\n" + indent + "}")

    def _label(self):
        return f"{self.type}({','.join(unquote(a) for a in self._args)})"

    def __repr__(self):
        return f"Group({self.type!r}, {self._args!r}, <{len(self.children)} children>)"


class Library(Group):
    """The ``library`` group of a file, with the file's text around it.

    ``prefix``/``suffix`` are what stands before and after the library group
    in its file (comments, white space); ``filename`` the file it was read from.
    ``Library("name", children=[...])`` makes one from scratch.
    """

    __slots__ = ("filename", "prefix", "suffix")
    kind = "library"

    def __init__(self, name: str | None = None, args: Sequence[str] = (), children: Iterable[Node] = ()) -> None:
        super().__init__("library", [quote(name)] if name is not None else args, children)
        self.filename = None
        self.prefix = ""
        self.suffix = "\n"

    def render(self, indent: str = "") -> str:
        """The whole file: for an unedited library read from a file, its text byte for byte."""
        out = [self.prefix]
        self._emit(out, indent)
        out.append(self.suffix)
        return "".join(out)

    # cells ----------------------------------------------------------------------
    def cells(self) -> list[Group]:
        return self.groups("cell")

    def cell(self, name: str) -> Group:
        """The cell group called ``name``; LibertyError naming the library if absent."""
        c = self.group("cell", name)
        if c is None:
            where = f"{self.filename}: " if self.filename else ""
            raise LibertyError(f"{where}library {self.name!r} has no cell {name!r}")
        return c

    def __repr__(self):
        return f"Library({self.name!r}, <{len(self.cells())} cells>)"
