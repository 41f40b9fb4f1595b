"""A model include that holds only the devices a cell's netlist instantiates.

``.lib "<kit>/libs.tech/combined/sky130.lib.spice" tt`` makes ngspice read
about 120 files (2.9 MB: every device of the process, with its bins) and
costs 3.5-5 s per process; a cell needs three or four of those devices.
:func:`model_include` reads the same ``.lib <process>`` section once, keeps
what the given subckts need, and writes it as one file in a build or run
folder (never in the repository) for decks to ``.include``. For the three
devices of sky130_fd_sc_hd__sdfxtp_1 that file loads in 0.15-0.2 s (ngspice
CPU, the flop instantiated, ``.op``) against 5-6.5 s for ``.lib``; every
waveform comes out the same to the last printed digit. Reading the section
costs ~0.5-1 s once per Python process; each include after that ~0.05 s.
"""
from __future__ import annotations

import hashlib
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from bulty.errors import SimulationError
from bulty.fsutil import write_atomic


class ModelError(SimulationError):
    """A process that is not a section of the model library, or a device that is not in it."""


_INCLUDE = re.compile(r"""^\.inc(?:lude)?\s+(?:"([^"]+)"|'([^']+)'|(\S+))""", re.IGNORECASE)
_LIB = re.compile(r"""^\.lib\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s+(\S+)""", re.IGNORECASE)
_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_BIN = re.compile(r"\.\d+$")                 # a binned model card: <model>.<bin>
_QUOTED = re.compile(r"\{[^{}]*\}|'[^']*'")  # expressions, skipped when looking for `name =`
_ASSIGNED = re.compile(r"(?:^|[\s,])([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)")
_OPTIONS = (".option", ".options", ".opt")
# elements whose model (or subckt) is at a fixed place: X..: the last word before the
# parameters; M..: d g s b model; D..: a c model. Others may name a model (Q, R, C, ...):
# any of their words that is a model of the section counts.
_FIXED = {"m": 5, "d": 3}


@dataclass(frozen=True)
class _Stmt:
    """One statement: its first physical line and the ``+`` lines that continue it, as written."""
    lines: tuple[str, ...]
    source: str                     # file (relative to the model library's folder) and line

    @property
    def text(self) -> str:
        """The statement on one line, without ``;`` comments (ngspice's line joining)."""
        parts = [ln.strip() for ln in self.lines]
        parts = [parts[0]] + [p[1:] for p in parts[1:]]
        return " ".join(p.split(";", 1)[0].strip() for p in parts).strip()

    @property
    def words(self) -> list[str]:
        return self.text.split()

    @property
    def key(self) -> str:
        w = self.words
        return w[0].lower() if w else ""


@dataclass
class _Item:
    """A top-level statement of the section, or a whole ``.subckt`` ... ``.ends`` block."""
    index: int
    kind: str                       # subckt, model, param, option, other
    stmts: list[_Stmt]
    names: set[str] = field(default_factory=set)   # the names it defines (lower case)


@dataclass
class _Section:
    lib: Path
    process: str
    items: list[_Item]
    devices: dict[str, list[int]]   # subckt or model name (binned cards also by base) -> items
    params: dict[str, list[int]]    # global parameter name -> items


# -- reading the section ------------------------------------------------------------

def _physical(path: Path, base: Path, lines: list[str], start: int, stop: int,
              out: list[tuple[str, str]], depth: int) -> None:
    """Lines ``start:stop`` of ``path``, its includes spliced in place, as (line, source)."""
    if depth > 20:
        raise ModelError(f"bulty: includes nested too deep at {path}")
    for i in range(start, stop):
        line = lines[i]
        s = line.strip()
        m = _INCLUDE.match(s)
        if m:
            inc = (path.parent / next(g for g in m.groups() if g)).resolve()
            _splice(inc, base, None, out, depth + 1)
            continue
        m = _LIB.match(s)
        if m:
            lib = (path.parent / next(g for g in m.groups()[:3] if g)).resolve()
            _splice(lib, base, m.group(4), out, depth + 1)
            continue
        out.append((line, f"{os.path.relpath(path, base)}:{i + 1}"))


def _splice(path: Path, base: Path, section: str | None, out: list, depth: int) -> None:
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as e:
        raise ModelError(f"bulty: cannot read model file {path}: {e.strerror}") from None
    start, stop = 0, len(lines)
    if section is not None:
        start, stop = _section_bounds(path, lines, section)
    _physical(path, base, lines, start, stop, out, depth)


def _section_bounds(path: Path, lines: list[str], section: str) -> tuple[int, int]:
    """The lines inside ``.lib <section>`` ... ``.endl`` of a library file."""
    names = []
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) == 2 and w[0].lower() == ".lib":
            names.append(w[1])
            if w[1].lower() == section.lower():
                for j in range(i + 1, len(lines)):
                    e = lines[j].split()
                    if e and e[0].lower() == ".endl":
                        return i + 1, j
                raise ModelError(f"bulty: section .lib {section} of {path} has no .endl")
    raise ModelError(f"bulty: process {section!r} is not a section of {path} "
                     f"(it has {', '.join(names) or 'none'})")


def _statements(physical: list[tuple[str, str]]) -> list[_Stmt]:
    """Physical lines as statements, the way ngspice joins them: comment and blank lines
    are skipped, a ``+`` line continues the last statement."""
    stmts: list[tuple[list[str], str]] = []
    for line, source in physical:
        s = line.strip()
        if not s or s[0] in "*$#":
            continue
        if s[0] == "+":
            if stmts:
                stmts[-1][0].append(line)
            continue
        stmts.append(([line], source))
    return [_Stmt(tuple(ls), src) for ls, src in stmts]


def _assigned(stmt: _Stmt) -> set[str]:
    """The names a ``.param`` statement (or a subckt header's parameters) assigns."""
    body = _QUOTED.sub(" ", stmt.text.split(None, 1)[1] if len(stmt.words) > 1 else "")
    return {n.lower() for n in _ASSIGNED.findall(body)}


def _items(stmts: list[_Stmt]) -> list[_Item]:
    items: list[_Item] = []
    block: list[_Stmt] = []
    depth = 0
    for st in stmts:
        key = st.key
        if depth:
            block.append(st)
            if key == ".subckt":
                depth += 1
            elif key == ".ends":
                depth -= 1
                if not depth:
                    items.append(_Item(len(items), "subckt", block, {block[0].words[1].lower()}))
            continue
        if key == ".subckt":
            if len(st.words) < 2:
                raise ModelError(f"bulty: .subckt without a name at {st.source}")
            block, depth = [st], 1
        elif key == ".model" and len(st.words) > 1:
            name = st.words[1].lower()
            items.append(_Item(len(items), "model", [st], {name, _BIN.sub("", name)}))
        elif key == ".param":
            items.append(_Item(len(items), "param", [st], _assigned(st)))
        elif key in _OPTIONS:
            items.append(_Item(len(items), "option", [st]))
        else:
            # a statement that is none of these (.func, .global, an element): kept as it is
            items.append(_Item(len(items), "other", [st]))
    if depth:
        raise ModelError(f"bulty: .subckt {block[0].words[1]} at {block[0].source} has no .ends")
    return items


@lru_cache(maxsize=8)
def _read(lib: str, process: str, stamp: int) -> _Section:
    path = Path(lib)
    physical: list[tuple[str, str]] = []
    _splice(path, path.parent, process, physical, 0)
    items = _items(_statements(physical))
    devices: dict[str, list[int]] = {}
    params: dict[str, list[int]] = {}
    for it in items:
        table = devices if it.kind in ("subckt", "model") else params if it.kind == "param" else None
        if table is not None:
            for n in it.names:
                table.setdefault(n, []).append(it.index)
    return _Section(path, process, items, devices, params)


def _section(model_lib: Path, process: str) -> _Section:
    path = Path(model_lib).resolve()
    try:
        stamp = path.stat().st_mtime_ns
    except OSError as e:
        raise ModelError(f"bulty: no model library {model_lib}: {e.strerror}") from None
    return _read(str(path), process, stamp)


# -- what a netlist needs ---------------------------------------------------------

def _refs(stmts: list[_Stmt], devices: dict[str, list[int]]) -> tuple[list[tuple[str, str]], set[str]]:
    """The devices the element lines of ``stmts`` instantiate, as (name, statement source)
    pairs, but for those defined among ``stmts`` themselves (nested subckts, local models);
    and every identifier written in them (candidate parameter names)."""
    local: set[str] = set()
    refs: list[tuple[str, str]] = []
    idents: set[str] = set()
    for st in stmts:
        text = st.text
        idents.update(n.lower() for n in _IDENT.findall(text))
        words = re.sub(r"\s*=\s*", "=", text).split()
        if not words:
            continue
        head = words[0].lower()
        if head in (".subckt", ".model") and len(words) > 1:
            name = words[1].lower()
            local |= {name, _BIN.sub("", name)} if head == ".model" else {name}
            continue
        if head.startswith(".") or head[0] == "+":
            continue
        plain = []
        for w in words[1:]:
            if "=" in w or w.lower() == "params:":
                break
            plain.append(w)
        letter = head[0]
        if letter == "x":
            if len(plain) >= 2:
                refs.append((plain[-1].lower(), f"{words[0]} at {st.source}"))
        elif letter in _FIXED:
            at = _FIXED[letter] - 1
            if len(plain) > at:
                refs.append((plain[at].lower(), f"{words[0]} at {st.source}"))
        else:
            refs += [(w.lower(), f"{words[0]} at {st.source}") for w in plain[2:] if w.lower() in devices]
    return [(n, where) for n, where in refs if n not in local], idents


def _needed(sec: _Section, texts: list[str]) -> tuple[list[_Item], list[str]]:
    """The items of the section that the subckt ``texts`` need, in the section's order,
    and the device names they instantiate (sorted)."""
    user = _statements([(ln, f"netlist line {i + 1}") for t in texts for i, ln in enumerate(t.splitlines())])
    refs, idents = _refs(user, sec.devices)
    keep: set[int] = set()
    roots: set[str] = set()
    queue = [(n, where, True) for n, where in refs]
    while queue:
        name, where, root = queue.pop()
        hits = sec.devices.get(name)
        if not hits:
            raise ModelError(f"bulty: device {name} ({where}) is not in section .lib {sec.process} "
                             f"of {sec.lib}")
        if root:
            roots.add(name)
        for i in hits:
            if i in keep:
                continue
            keep.add(i)
            more, ids = _refs(sec.items[i].stmts, sec.devices)
            queue += [(n, f"{w}, inside {name}", False) for n, w in more]
            idents |= ids
    # the global parameters every kept statement names, and those their values name
    todo = set(idents)
    seen: set[str] = set()
    while todo:
        name = todo.pop()
        seen.add(name)
        for i in sec.params.get(name, ()):
            if i not in keep:
                keep.add(i)
                todo |= {n.lower() for st in sec.items[i].stmts for n in _IDENT.findall(st.text)} - seen
    keep |= {it.index for it in sec.items if it.kind in ("option", "other")}
    return [sec.items[i] for i in sorted(keep)], sorted(roots)


def _render(sec: _Section, items: list[_Item], devices: list[str]) -> str:
    total = len(sec.items)
    out = [f"* sky130 models, section .lib {sec.process} of {sec.lib.name}: only what these devices need",
           f"* devices: {' '.join(devices)}",
           f"* {len(items)} of the section's {total} statements and subckts, in its order and text;",
           "* written by bulty.spice.models.model_include (a build file: do not edit, do not commit)"]
    last = None
    for it in items:
        src = it.stmts[0].source.rsplit(":", 1)[0]
        if src != last:
            out.append(f"* -- {src}")
            last = src
        for st in it.stmts:
            out.extend(ln.rstrip() for ln in st.lines)
    return "\n".join(out) + "\n"


def model_include(model_lib: Path, process: str, subckts: list[str] | str, dest: Path) -> Path:
    """Write into folder ``dest`` the models ``subckts`` need from ``.lib <process>`` of
    ``model_lib``, as one file for a deck to ``.include``; return its path.

    ``model_lib`` is the kit's combined/sky130.lib.spice; ``process`` one of its
    sections (tt, ff, ss, sf, fs, ...); ``subckts`` the text of one or more
    ``.subckt`` ... ``.ends`` (the kit's plain subckts, or Magic's extraction).

    What it keeps: the section is read as ngspice reads it (its ``.include``
    files spliced in place, paths relative to the including file; comment lines
    skipped; ``+`` lines joined to their statement). Of its statements it keeps,
    word for word and in the section's order:

    * every ``.subckt`` block and ``.model`` card whose name an element of the
      given subckts instantiates (an X line's subckt or model, an M or D line's
      model, another element's model word), binned cards ``<model>.<n>``
      included, and, in turn, those the kept subckts instantiate (their own
      nested subckts and local models come with them);
    * every ``.param`` statement that assigns a name written in a kept
      statement (a model's ``{sw_... }`` expression, a subckt's ``mismatch``
      switches), and, in turn, those its values name: the parameter files and
      the global/mismatch switches, as far as they are used;
    * every ``.option`` (``scale=1.0u``: the kit's W and L are in microns) and
      any other global statement the section has (none, in sky130's).

    Why it is equivalent: ngspice finds a subckt, a model and a parameter by
    name, and a definition that no instance reaches adds no device, node or
    equation. Every definition of a name that is reached is kept (all of them,
    in order, should a name be defined twice), so each instance binds to the
    same text with the same parameter values as under ``.lib``; the circuit
    and its equations are the same. A deck that instantiates a device the
    file does not hold fails in ngspice (``unknown subckt``), it does not run
    with something else.

    The file's name holds a hash of its content, and it is written through a
    temporary file and a rename, so parallel workers asking for the same
    devices share one file safely. A process that is not a section of
    ``model_lib``, or a device that is not in it, is a :class:`ModelError`
    (a :class:`SimulationError`) naming it.
    """
    texts = [subckts] if isinstance(subckts, str) else list(subckts)
    sec = _section(Path(model_lib), process)
    items, devices = _needed(sec, texts)
    text = _render(sec, items, devices)
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    path = Path(dest) / f"models_{process}_{digest}.spice"
    try:
        if path.read_text() == text:
            return path
    except OSError:
        pass
    return write_atomic(path, text)
