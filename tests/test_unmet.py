"""UNMET.md against the list of what the statement of work asks for (tests/requirements.py).

Statement of work: bulty, a Python Liberty toolkit for teaching sequential timing models, with
layout-context derating. UNMET.md is one Markdown table (figure | bound | measured | why | test).
Every item of the list that is not built has exactly one row, found by the item's phrase in the
row's figure and citing the item's sections; an item built has no row, and the tests that show
it built are in the collected suite. Every other row is a missed figure whose last column names
a test or a command that measures it. Every test node id named anywhere in UNMET.md is in the
collected suite.

The checks are functions of the text (``check_unmet``) and of the list (``check_items``), so
the tests below also feed them edited copies: a row removed, a row for a built item added, a
garbled row, a missed figure naming no test. The suite is collected by ``pytest --collect-only``
in a fresh process; a collection that fails fails the test.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from requirements import ITEMS, Item

ROOT = Path(__file__).resolve().parents[1]
UNMET = ROOT / "UNMET.md"
HEADER = ("figure", "bound", "measured", "why", "test")

# a pytest node id: file, function, and optionally its parameters in brackets
NODE_ID = re.compile(r"tests/[\w./-]+\.py::\w+(?:\[[^\]\n]*\])?")
# a command in backticks: one of the project's own
COMMAND = re.compile(r"`(?:bulty|make|python -m bulty)\b[^`]*`")
_SEPARATOR = re.compile(r":?-{3,}:?")


# -- the table -------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Row:
    line: int                 # 1-based line number in the file
    cells: tuple[str, ...]    # figure, bound, measured, why, test

    @property
    def figure(self) -> str:
        return self.cells[0]

    @property
    def test(self) -> str:
        return self.cells[-1]

    @property
    def text(self) -> str:
        return " ".join(self.cells)


def split_cells(line: str) -> list[str] | None:
    """The cells of a Markdown table line (``| a | b |``), split at pipes not escaped with a
    backslash and stripped; None if the line does not start and end with a pipe."""
    s = line.strip()
    if len(s) < 2 or not s.startswith("|") or not s.endswith("|") or s.endswith("\\|"):
        return None
    return [c.strip() for c in re.split(r"(?<!\\)\|", s[1:-1])]


def parse_unmet(text: str) -> tuple[list[Row], list[str]]:
    """The rows of UNMET.md's table, and what is malformed. The table is its header line, the
    separator, then one row per line up to the first blank line or the end of the file. Prose
    may stand before and after it; no other line may start with a pipe."""
    lines = text.splitlines()
    problems: list[str] = []
    heads = [i for i, ln in enumerate(lines) if split_cells(ln) == list(HEADER)]
    if len(heads) != 1:
        return [], [f"UNMET.md: {len(heads)} header lines '| {' | '.join(HEADER)} |', want exactly one"]
    h = heads[0]
    sep = split_cells(lines[h + 1]) if h + 1 < len(lines) else None
    if sep is None or len(sep) != len(HEADER) or not all(_SEPARATOR.fullmatch(c) for c in sep):
        problems.append(f"UNMET.md line {h + 2}: not the table's separator line ('|---|...' with "
                        f"{len(HEADER)} columns)")
    rows: list[Row] = []
    i = h + 2
    while i < len(lines) and lines[i].strip():
        n, cells = i + 1, split_cells(lines[i])
        if cells is None:
            problems.append(f"UNMET.md line {n}: inside the table but not a row "
                            f"(starts or ends without '|'; a row broken over lines?): {lines[i][:60]!r}")
        elif len(cells) != len(HEADER):
            problems.append(f"UNMET.md line {n}: {len(cells)} cells, the table has {len(HEADER)}: "
                            f"{lines[i][:60]!r}")
        elif not all(cells):
            empty = [HEADER[k] for k, c in enumerate(cells) if not c]
            problems.append(f"UNMET.md line {n}: empty {', '.join(empty)}: {lines[i][:60]!r}")
        else:
            rows.append(Row(n, tuple(cells)))
        i += 1
    for k, ln in enumerate(lines):
        if ln.lstrip().startswith("|") and not h <= k < i:
            problems.append(f"UNMET.md line {k + 1}: a table line outside the table "
                            f"(after a blank line, or a second table): {ln[:60]!r}")
    return rows, problems


# -- the suite ---------------------------------------------------------------------------------------
def collect(args: list[str], cwd: Path) -> set[str]:
    """The node ids ``pytest --collect-only -q`` lists for ``args`` in a fresh process;
    an AssertionError with pytest's output if collection fails."""
    env = {k: v for k, v in os.environ.items() if k != "PYTEST_ADDOPTS"}
    proc = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider", *args],
                          cwd=cwd, env=env, capture_output=True, text=True, timeout=600)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, f"pytest --collect-only {' '.join(args)} failed (exit {proc.returncode}):\n{out[-3000:]}"
    ids = {ln for ln in proc.stdout.splitlines() if "::" in ln and not ln[:1].isspace()}
    assert ids, f"pytest --collect-only {' '.join(args)} listed no test:\n{out[-3000:]}"
    return ids


def node_exists(node: str, collected: set[str]) -> bool:
    """``node`` is a collected id, or a function's id whose parametrisations were collected."""
    return node in collected or any(c.startswith(node + "[") for c in collected)


# -- the checks --------------------------------------------------------------------------------------
def check_items(items: tuple[Item, ...], collected: set[str]) -> list[str]:
    """The list itself: keys and phrases unique, no phrase inside another, sections given,
    ``built_by`` None or node ids that are in the collected suite."""
    problems: list[str] = []
    for attr in ("key", "phrase"):
        seen: set[str] = set()
        for it in items:
            v = getattr(it, attr)
            if not v.strip():
                problems.append(f"item {it.key!r}: empty {attr}")
            if v in seen:
                problems.append(f"item {it.key!r}: {attr} {v!r} given twice")
            seen.add(v)
    for a in items:
        for b in items:
            if a is not b and a.phrase != b.phrase and a.phrase in b.phrase:
                problems.append(f"item {a.key!r}: its phrase {a.phrase!r} is inside item {b.key!r}'s")
        if not a.sections or not all(s.strip() for s in a.sections):
            problems.append(f"item {a.key!r}: no section of the statement")
        if a.built_by is not None:
            if isinstance(a.built_by, str) or not a.built_by:
                problems.append(f"item {a.key!r}: built_by must be None or a non-empty tuple of node ids")
                continue
            for node in a.built_by:
                if not NODE_ID.fullmatch(node):
                    problems.append(f"item {a.key!r}: {node!r} is not a pytest node id (tests/....py::name)")
                elif not node_exists(node, collected):
                    problems.append(f"item {a.key!r}: built_by {node} is not in the collected suite")
    return problems


def check_unmet(text: str, items: tuple[Item, ...], collected: set[str]) -> list[str]:
    """UNMET.md's text against the list: see the module's docstring."""
    rows, problems = parse_unmet(text)
    for it in items:
        hits = [r for r in rows if it.phrase in r.figure]
        if it.built_by is None:
            if len(hits) != 1:
                problems.append(f"item {it.key!r} ({', '.join(it.sections)}) is not built: UNMET.md must have "
                                f"exactly one row whose figure holds {it.phrase!r}, it has {len(hits)}"
                                + (f" (lines {', '.join(str(r.line) for r in hits)})" if hits else ""))
            else:
                missing = [s for s in it.sections if s not in hits[0].text]
                if missing:
                    problems.append(f"UNMET.md line {hits[0].line}: the row of item {it.key!r} does not cite "
                                    f"{', '.join(missing)}")
        elif hits:
            problems.append(f"item {it.key!r} is built (tests/requirements.py: {', '.join(it.built_by)}), "
                            f"yet UNMET.md line {', '.join(str(r.line) for r in hits)} lists it")
    for r in rows:
        owners = [it.key for it in items if it.phrase in r.figure]
        if len(owners) > 1:
            problems.append(f"UNMET.md line {r.line}: the row is claimed by several items: {', '.join(owners)}")
        if not owners and not (NODE_ID.search(r.test) or COMMAND.search(r.test)):
            problems.append(f"UNMET.md line {r.line}: neither an item of tests/requirements.py nor a missed figure "
                            f"naming a test (tests/...py::...) or a command (`bulty ...`) in its last column: "
                            f"{r.figure[:60]!r}")
        for node in NODE_ID.findall(r.text):
            if not node_exists(node, collected):
                problems.append(f"UNMET.md line {r.line}: names {node}, which is not in the collected suite")
    return problems


# -- the tests ---------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def collected() -> set[str]:
    return collect(["tests"], ROOT)


@pytest.fixture(scope="module")
def text() -> str:
    return UNMET.read_text()


NOT_BUILT = [it for it in ITEMS if it.built_by is None]
BUILT = [it for it in ITEMS if it.built_by is not None]


def test_the_list_is_well_formed_and_its_tests_are_collected(collected):
    problems = check_items(ITEMS, collected)
    assert problems == [], "\n".join(problems)


def test_unmet_md_is_the_items_not_built_and_the_missed_figures(text, collected):
    problems = check_unmet(text, ITEMS, collected)
    assert problems == [], "\n".join(problems)


def _row_of(text: str, item: Item) -> str:
    (line,) = [ln for ln in text.splitlines() if (c := split_cells(ln)) and item.phrase in c[0]]
    return line


@pytest.mark.parametrize("item", NOT_BUILT, ids=[it.key for it in NOT_BUILT])
def test_a_copy_without_an_items_row_fails(text, collected, item):
    copy = text.replace(_row_of(text, item) + "\n", "", 1)
    assert copy != text
    problems = check_unmet(copy, ITEMS, collected)
    assert any(repr(item.key) in p and "not built" in p for p in problems), problems


@pytest.mark.parametrize("item", BUILT, ids=[it.key for it in BUILT])
def test_a_copy_with_a_row_for_a_built_item_fails(text, collected, item):
    row = (f"| {item.phrase} ({', '.join(item.sections)}) | as the statement says | not built | "
           f"a row left behind | none yet |")
    copy = text.rstrip("\n") + "\n" + row + "\n"
    problems = check_unmet(copy, ITEMS, collected)
    assert any(repr(item.key) in p and "is built" in p for p in problems), problems


def _garble(text: str, how: str) -> str:
    """``text`` with its last row garbled ``how``."""
    lines = text.rstrip("\n").split("\n")
    last = lines[-1]
    assert split_cells(last), f"UNMET.md does not end on a table row: {last!r}"
    if how == "a cell missing":
        cells = split_cells(last)
        lines[-1] = "| " + " | ".join(cells[:2] + cells[3:]) + " |"
    elif how == "a cell too many":
        lines[-1] = last + " extra |"
    elif how == "a cell empty":
        cells = split_cells(last)
        lines[-1] = "| " + " | ".join(cells[:2] + [""] + cells[3:]) + " |"
    elif how == "broken over two lines":
        k = last.index(" | ", len(last) // 2)
        lines[-1:] = [last[:k], last[k + 1:]]
    elif how == "no closing pipe":
        lines[-1] = last.rstrip().rstrip("|").rstrip()
    elif how == "after a blank line":
        lines[-1:] = ["", last]
    elif how == "header misspelt":
        i = lines.index("| " + " | ".join(HEADER) + " |")
        lines[i] = lines[i].replace("measured", "measure")
    elif how == "separator missing":
        i = lines.index("| " + " | ".join(HEADER) + " |")
        del lines[i + 1]
    else:
        raise ValueError(how)
    return "\n".join(lines) + "\n"


GARBLES = ["a cell missing", "a cell too many", "a cell empty", "broken over two lines", "no closing pipe",
           "after a blank line", "header misspelt", "separator missing"]


@pytest.mark.parametrize("how", GARBLES)
def test_a_garbled_table_fails(text, collected, how):
    copy = _garble(text, how)
    assert copy != text
    _, malformed = parse_unmet(copy)
    assert malformed, f"{how}: parse_unmet found nothing wrong"
    assert check_unmet(copy, ITEMS, collected), how


def _missed_figure_row(text: str) -> str:
    for ln in text.splitlines():
        c = split_cells(ln)
        if c and c[0] != HEADER[0] and not _SEPARATOR.fullmatch(c[0]) and not any(it.phrase in c[0] for it in ITEMS):
            return ln
    raise AssertionError("UNMET.md has no missed-figure row to edit")


def test_a_missed_figure_row_naming_no_test_or_command_fails(text, collected):
    row = _missed_figure_row(text)
    cells = split_cells(row)
    copy = text.replace(row, "| " + " | ".join(cells[:-1] + ["none"]) + " |", 1)
    problems = check_unmet(copy, ITEMS, collected)
    assert any("neither an item" in p for p in problems), problems


def test_a_row_naming_a_test_not_in_the_suite_fails(text, collected):
    row = _missed_figure_row(text)
    cells = split_cells(row)
    copy = text.replace(row, "| " + " | ".join(cells[:-1] + ["tests/test_gates.py::test_no_such_test"]) + " |", 1)
    problems = check_unmet(copy, ITEMS, collected)
    assert any("test_no_such_test" in p and "not in the collected suite" in p for p in problems), problems


def test_an_items_row_without_its_section_fails(text, collected):
    item = next(it for it in NOT_BUILT if it.sections == ("requirement 3",))
    row = _row_of(text, item)
    copy = text.replace(row, row.replace("requirement 3", "the statement"), 1)
    problems = check_unmet(copy, ITEMS, collected)
    assert any(repr(item.key) in p and "does not cite requirement 3" in p for p in problems), problems


def test_a_row_claimed_by_two_items_fails(text, collected):
    a, b = NOT_BUILT[0], NOT_BUILT[1]
    row = _row_of(text, a)
    cells = split_cells(row)
    copy = text.replace(row, "| " + " | ".join([cells[0] + "; " + b.phrase] + cells[1:]) + " |", 1)
    problems = check_unmet(copy, ITEMS, collected)
    assert any("claimed by several items" in p for p in problems), problems


def test_an_item_whose_tests_are_not_in_the_suite_fails(collected):
    bad = ITEMS + (Item("a made-up item", ("requirement 1",), "A made-up item",
                        ("tests/test_gates.py::test_no_such_test",)),
                   Item("a second made-up item", ("requirement 1",), "A second made-up item",
                        ("not a node id",)),
                   Item("a third made-up item", ("requirement 1",), "A third made-up item", ()))
    problems = check_items(bad, collected)
    assert any("test_no_such_test" in p for p in problems), problems
    assert any("'not a node id' is not a pytest node id" in p for p in problems), problems
    assert any("'a third made-up item'" in p and "non-empty tuple" in p for p in problems), problems
    dup = ITEMS + (Item(ITEMS[0].key, ITEMS[0].sections, ITEMS[0].phrase + " again", None),)
    assert any("given twice" in p for p in check_items(dup, collected))
    assert any("is inside item" in p for p in check_items(dup, collected))


def test_a_failure_to_collect_fails(tmp_path):
    (tmp_path / "pytest.ini").write_text("[pytest]\n")
    (tmp_path / "test_broken.py").write_text("def test_fine():\n    pass\n\ndef test_broken(:\n")
    with pytest.raises(AssertionError, match="collect-only .* failed"):
        collect(["test_broken.py"], tmp_path)
