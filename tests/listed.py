"""Listed misses: the one way a test of this suite may be a strict xfail.

A strict xfail is allowed only for a test named by an UNMET.md row, and it must fail only
for the reason that row names: a check or arc the file under test leaves out. A bare
strict xfail passes on any failure (a traceback, a tool error, a path bug), so here:

- the test meets the missing arc through :func:`need_arc`, which reads the file and, only
  where the file really holds no such timing group, raises :class:`ListedMiss` carrying the
  UNMET.md row of that arc (its first column, built from the cell, pin and timing type, so
  the row named is the arc checked);
- every xfail is written with :func:`xfail`: ``strict=True, raises=ListedMiss`` and its
  reason the row(s) it stands for, so any other exception (an AttributeError, a failed
  assert, a tool's error) is a failure;
- :func:`pytest_collection_modifyitems` refuses, at collection, any xfail mark that is not
  strict, has no ``raises=ListedMiss``, runs nothing (``run=False``), or whose reason names
  a row that does not stand in UNMET.md;
- :func:`pytest_runtest_makereport` turns into a failure an xfailed report whose exception
  is not a ListedMiss (``pytest.xfail()`` called in a test), or whose ListedMiss names a row
  that is not its xfail's reason or does not stand in UNMET.md.

tests/conftest.py takes the two hooks from here; tests/test_listed_miss.py runs small test
files through them.
"""
from __future__ import annotations

import functools
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
UNMET = ROOT / "UNMET.md"
PREFIX = "UNMET.md: "                   # how an xfail's reason names a row
_ROW = re.compile(r"^\|\s*(.+?)\s*\|", re.MULTILINE)


class ListedMiss(Exception):
    """The test met what the file under test leaves out, as the UNMET.md row ``row`` (its
    first column) says: the one failure a strict xfail of this suite stands for."""

    def __init__(self, row: str, what: str):
        self.row, self.what = row, what
        super().__init__(f"{what} ({PREFIX}{row})")


@functools.lru_cache(maxsize=None)
def _rows(path: str, mtime: float) -> frozenset[str]:
    text = Path(path).read_text()
    return frozenset(m.group(1) for m in _ROW.finditer(text) if not set(m.group(1)) <= set("-: "))


def rows() -> frozenset[str]:
    """The first column of every row of UNMET.md's table."""
    return _rows(str(UNMET), UNMET.stat().st_mtime)


def short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def arc_row(cell: str, pin: str, related: str, timing_type: str, netlist: str = "extracted") -> str:
    """The UNMET.md row of a class left out of a written file: "`dlxtp_1` `GATE->D
    setup_falling` median error against the kit's tt tables, extracted netlist"."""
    return (f"`{short(cell)}` `{related}->{pin} {timing_type}` median error against the kit's tt tables, "
            f"{netlist} netlist")


def xfail(*rows_: str, condition: bool = True):
    """The strict xfail of a test named by these UNMET.md rows (``condition`` False: a stand-in
    file is under test, judged as it is)."""
    return pytest.mark.xfail(condition, strict=True, raises=ListedMiss, reason="; ".join(PREFIX + r for r in rows_))


def arc_xfail(cell: str, pin: str, related: str, timing_type: str, netlist: str = "extracted",
              condition: bool = True):
    """:func:`xfail` by the row of one left-out arc (:func:`arc_row`)."""
    return xfail(arc_row(cell, pin, related, timing_type, netlist), condition=condition)


def need_arc(lib: str | os.PathLike, cell: str, pin: str, related: str, timing_type: str,
             netlist: str = "extracted") -> None:
    """The test needs ``cell``'s ``timing_type`` arc on ``pin`` from ``related`` in ``lib``:
    return if the file holds it; raise :class:`ListedMiss` by the arc's row if it does not
    (after reading the file: the miss is the file's, not a guess)."""
    from bulty.char.reference import read_reference

    have = read_reference(lib).timing_types(cell, pin, related)
    if timing_type not in have:
        raise ListedMiss(arc_row(cell, pin, related, timing_type, netlist),
                         f"{lib}: {cell} holds no {timing_type} arc on {pin} from {related} "
                         f"(it holds {', '.join(sorted(have)) or 'none'} there)")


# -- the hooks (tests/conftest.py) ---------------------------------------------------------------

def named_rows(reason: str) -> list[str]:
    """The rows an xfail's reason names ("UNMET.md: <row>; UNMET.md: <row>")."""
    return [p[len(PREFIX):] for p in re.split(r"; (?=UNMET\.md: )", reason or "") if p.startswith(PREFIX)]


def mark_problems(mark) -> list[str]:
    """What is wrong with one xfail mark: not strict, no raises=ListedMiss, run=False, no
    reason naming a row, a row named that does not stand in UNMET.md."""
    kw = mark.kwargs
    out = []
    if kw.get("strict") is not True:
        out.append("not strict=True")
    if kw.get("raises") is not ListedMiss:
        out.append("no raises=ListedMiss")
    if kw.get("run", True) is not True:
        out.append("run=False")
    reason = kw.get("reason", "")
    named = named_rows(reason)
    if not named:
        out.append(f"its reason names no UNMET.md row ({reason!r})")
    out += [f"its reason names a row not in UNMET.md: {r!r}" for r in named if r not in rows()]
    return out


def pytest_collection_modifyitems(session, config, items):
    """Refuse the run if any collected test carries an xfail mark that is not a listed miss's."""
    bad = [f"{item.nodeid}: {'; '.join(p)}" for item in items for mark in item.iter_markers("xfail")
           for p in [mark_problems(mark)] if p]
    if bad:
        raise pytest.UsageError("xfail marks that are not listed misses (strict=True, raises=ListedMiss, "
                                "reason naming its UNMET.md row):\n  " + "\n  ".join(bad))


def _fail(rep, why: str) -> None:
    rep.outcome = "failed"
    del rep.wasxfail
    rep.longrepr = f"{why}\n\n{rep.longrepr}" if rep.longrepr else why


@pytest.hookimpl(wrapper=True)
def pytest_runtest_makereport(item, call):
    """An xfailed report stands only if its exception is a ListedMiss naming a row that is its
    xfail's reason and stands in UNMET.md; otherwise it is a failure."""
    rep = yield
    if not hasattr(rep, "wasxfail") or rep.outcome != "skipped":
        return rep
    exc = call.excinfo.value if call.excinfo is not None else None
    if not isinstance(exc, ListedMiss):
        _fail(rep, f"{item.nodeid}: xfailed without a ListedMiss ({type(exc).__name__}: {exc}): an xfail "
                   f"of this suite stands only for a listed miss")
    elif exc.row not in rows():
        _fail(rep, f"{item.nodeid}: ListedMiss names a row that does not stand in UNMET.md: {exc.row!r}")
    elif exc.row not in named_rows(rep.wasxfail):
        _fail(rep, f"{item.nodeid}: ListedMiss names {exc.row!r}, which is not its xfail's reason "
                   f"({rep.wasxfail!r})")
    return rep
