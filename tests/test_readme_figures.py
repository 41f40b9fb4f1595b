"""README.md's figures of kinds that the committed files settle, read from README.md and
held to those files, so that a figure that drifts from them fails here, naming its sentence,
its value and the file's:

- sizes: every "N bytes" names the committed file it is the size of (`wc -c FILE`, after
  it in its clause), and is that file's size; a size of a file that is not committed says
  so ("not committed");
- playback point counts: an "N points" in a sentence that cites `tests/test_playback.py`
  (or `make test`, of a playback) is the number of points CI's playback test runs on the
  cell named last before it (its lists of arcs, `tests/test_playback.py`'s CELLS with the
  fixed spread of the flop's constraint tables, on the tables of the committed sample); in
  a sentence that cites committed playback records (`samples/*.playback.txt`), the count of
  the record of the cell named last before it; in one that cites `bulty playback ... --lib
  samples/F` (and neither), the count that command plays back on F (every grid cell's
  centre of every table F holds, two points inside every interval of a one-axis table;
  `--most N`: the centres of at most N intervals per axis of a constraint table);
- the accuracy budget: "A of B points within the budget, worst constraint X ps (cell arc
  table at a / b ns), worst delay or slew Y % (cell arc table at s ns, l pF)" is the
  committed record of `python -m bulty.char.budget --check` (tests/cases/accuracy/check.txt),
  that record covers exactly the committed reference's points, and CI's own run of the
  check (tests/test_accuracy.py's measurement, shared) gives each point the record's error;
- the kit-check medians of the library of record: each entry of the "extracted" columns of
  README's class tables is the median |error| of that class in the committed sample's short
  report (`kit_check`), to the decimal printed, and says "(left out)" exactly when the
  report left the class out;
- each committed playback record (`samples/*.playback.txt`): the command on its first line
  names the Liberty beside it, and the tables it lists are exactly the tables that Liberty
  holds, each with the number of points the command plays back there;
- each committed short report (`samples/*.report.json`): the classes its kit check kept are
  the arcs the Liberty beside it holds, and its grid rule's axes are that Liberty's;
- the packages: every dependency in pyproject.toml is imported by bulty or its tests, and
  scipy, which the statement names and nothing imports, is no dependency and README says so.

Each kind is also shown to fail: one wrong figure of it planted in a copy of README's text
(or of a record), a deliberate test fault that must come out as the one failure, naming the
sentence and the value.
"""
from __future__ import annotations

import json
import re
import subprocess
from pathlib import Path

import pytest

from bulty.char.budget import load as load_budget
from bulty.char.cells import spec as cell_spec
from bulty.char.procedures import CONSTRAINT_TABLES
from bulty.char.reference import read_reference, tables_of

from conftest import CASES, ROOT

README = ROOT / "README.md"
SAMPLES = ROOT / "samples"
BUDGET_REF = CASES / "accuracy" / "reference.json"
BUDGET_RECORD = CASES / "accuracy" / "check.txt"
KIT = "sky130_fd_sc_hd__"
NUM = r"\d{1,3}(?:,\d{3})+|\d+"


def number(text: str) -> int:
    return int(text.replace(",", ""))


def committed() -> set[str]:
    r = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return set(r.stdout.split())


# ======================================================================================
# README's prose: sentences
# ======================================================================================

def sentences(text: str) -> list[str]:
    """README's prose as sentences: blocks between blank lines, a bullet its own block, line
    breaks folded; a table row is one sentence; code blocks are left out."""
    out = []
    in_code = False
    block: list[str] = []

    def flush():
        if block:
            flat = " ".join(s.strip() for s in block)
            out.extend(s for s in re.split(r"(?<=\.)\s+(?=[A-Z`*(])", flat) if s)
            block.clear()
    for line in text.splitlines():
        if line.startswith("```"):
            flush()
            in_code = not in_code
            continue
        if in_code or line.startswith("|"):
            flush()
            if line.startswith("|") and not in_code:
                out.append(line)
            continue
        if not line.strip() or re.match(r"\s*[-*] ", line) or line.startswith("#"):
            flush()
        if line.strip() and not line.startswith("#"):
            block.append(line)
    flush()
    return out


def cell_names() -> list[str]:
    """The short names of the committed samples' cells (dlxtp_1, ...)."""
    return sorted(p.name[len(KIT):].split("__")[0] for p in SAMPLES.glob(f"{KIT}*.lib"))


def sample(cell: str) -> Path:
    (lib,) = SAMPLES.glob(f"{KIT}{cell}__*.lib")
    return lib


# ======================================================================================
# Sizes
# ======================================================================================

def size_problems(text: str, files: set[str]) -> list[str]:
    bad = []
    for s in sentences(text):
        for clause in s.split(";"):
            figs = list(re.finditer(rf"({NUM}) bytes\b", clause))
            for k, m in enumerate(figs):
                after = clause[m.end():figs[k + 1].start() if k + 1 < len(figs) else len(clause)]
                cite = re.search(r"`wc -c (\S+?)`", after)
                if cite is None:
                    if "not committed" not in clause:
                        bad.append(f"README: {s!r}: {m.group(0)} names no committed file (`wc -c FILE` "
                                   f"after it) and does not say it is of a file not committed")
                    continue
                path = cite.group(1)
                if path not in files:
                    bad.append(f"README: {s!r}: {m.group(0)}: {path} is not a committed file")
                    continue
                size = (ROOT / path).stat().st_size
                if number(m.group(1)) != size:
                    bad.append(f"README: {s!r}: {m.group(0)}, but `wc -c {path}` gives {size:,} bytes")
    return bad


def test_readme_sizes_are_the_committed_files_sizes():
    bad = size_problems(README.read_text(), committed())
    assert not bad, "\n".join(bad)


def test_a_wrong_size_planted_in_readme_fails():
    """A deliberate test fault: the sdfxtp_1 sample's size of the previous release, 24,100."""
    text = README.read_text()
    lib = sample("sdfxtp_1")
    real = f"{lib.stat().st_size:,} bytes"
    assert real in text, f"README gives no size of {lib.name} as {real}"
    bad = size_problems(text.replace(real, "24,100 bytes", 1), committed())
    assert len(bad) == 1 and "24,100 bytes" in bad[0] and f"{lib.stat().st_size:,}" in bad[0], bad
    # and a size with its `wc -c` taken away: it names no file
    unnamed, n = re.subn(rf"{real},?\s*`wc -c\s+[^`]+`", "24,100 bytes", text, count=1)
    assert n == 1, f"README's {real} is not followed by its `wc -c`"
    bad = size_problems(unnamed, committed())
    assert len(bad) == 1 and "24,100 bytes names no committed file" in bad[0], bad


# ======================================================================================
# Playback point counts
# ======================================================================================

def table_points(lib: Path, cell: str, most: int | None = None,
                 arcs: list[str] | None = None) -> dict[tuple[str, str], int]:
    """Points a playback of ``cell`` runs on each table ``lib`` holds (of ``arcs``, default
    every arc it holds): a two-axis table's grid-cell centres, (rows - 1) x (columns - 1),
    on a constraint table at most ``most`` intervals per axis; a one-axis table two points
    inside each interval."""
    model = read_reference(lib)
    spec = cell_spec(f"{KIT}{cell}")
    out = {}
    for arc in spec.arcs:
        if (arcs is not None and arc.name not in arcs) or not model.has_arc(spec, arc):
            continue
        for t in tables_of(arc):
            if not model.has_table(spec, arc, t):
                continue
            grid, _ = model.table(spec, arc, t)
            n1, n2 = len(grid.index_1) - 1, len(grid.index_2) - 1
            if not grid.index_2:
                out[(arc.name, t)] = 2 * n1
            elif t in CONSTRAINT_TABLES and most:
                out[(arc.name, t)] = min(n1, most) * min(n2, most)
            else:
                out[(arc.name, t)] = n1 * n2
    return out


def ci_points() -> dict[str, int]:
    """Per cell, the points tests/test_playback.py plays back (on the committed samples'
    grids: dlxtp_1's fresh run, which CI plays back, matches its sample)."""
    from test_playback import CELLS
    out = {}
    for cell, row in CELLS.items():
        arcs = row["delay"] + row["cons"] + ([row["pulse"][0]] if row["pulse"] else [])
        pts = table_points(sample(cell), cell, row["most"], arcs)
        assert {a for a, _ in pts} == set(arcs), (cell, sorted(pts))
        out[cell] = sum(pts.values())
    return out


RECORD_LINE = re.compile(r"^\s+(\S+ \S+) (\w+): (\d+) points, (\d+) outside; worst ")


def read_record(text: str) -> tuple[str, dict[tuple[str, str], int], int]:
    """A playback record: its first line's command, points per table, the total it states."""
    lines = text.splitlines()
    assert lines and lines[0].startswith("# bulty playback "), "a record's first line is `# bulty playback ...`"
    tables = {}
    for ln in lines[1:]:
        m = RECORD_LINE.match(ln)
        if m:
            assert (m.group(1), m.group(2)) not in tables, f"{ln}: listed twice"
            tables[(m.group(1), m.group(2))] = int(m.group(3))
    total = re.search(r"^bulty playback: (\d+)/(\d+) points within tolerance", text, re.M)
    assert total, "a record's last line is `bulty playback: K/N points within tolerance`"
    return lines[0][2:].split(" (")[0], tables, int(total.group(2))


def command_points(command: str) -> tuple[Path, int] | None:
    """What `bulty playback [--cell C] --lib samples/F [--most N]` plays back on a committed F
    (None: no committed F): the points of cell C, or without --cell of the one cell F holds
    (the command's default, bulty.char.cli.held_cell)."""
    lib = re.search(r"--lib (samples/\S+?\.lib)\b", command)
    if not lib or not (ROOT / lib.group(1)).is_file():
        return None
    path = ROOT / lib.group(1)
    most = re.search(r"--most (\d+)", command)
    return path, sum(table_points(path, played_cell(command, path), int(most.group(1)) if most else None).values())


def played_cell(command: str, lib: Path) -> str:
    """The cell `bulty playback` plays back: --cell's, else the one the file holds."""
    from bulty.char.cli import held_cell
    cell = re.search(r"--cell (\S+)", command)
    return (cell.group(1) if cell else held_cell(str(lib)))[len(KIT):]


def point_problems(text: str, ci: dict[str, int], records: dict[str, int]) -> list[str]:
    cells = cell_names()
    bad = []
    for s in sentences(text):
        figs = list(re.finditer(rf"(?<![\d.,/])({NUM}) points\b", s))
        if not figs:
            continue
        cited = re.findall(r"`(samples/\S+\.playback\.txt)`", s)
        command = re.search(r"`(bulty playback [^`]*)`", s)
        for m in figs:
            n = number(m.group(1))
            named = [(s.rfind(c, 0, m.start()), c) for c in cells if s.rfind(c, 0, m.start()) >= 0]
            cell = max(named)[1] if named else None
            if "tests/test_playback.py" in s or ("`make test`" in s and "layback" in s):
                if cell is None:
                    bad.append(f"README: {s!r}: {m.group(0)}: no cell named before it")
                    continue
                want, source = ci[cell], f"tests/test_playback.py on {cell}"
            elif cited:
                mine = [r for r in cited if cell and f"{KIT}{cell}__" in r] or (cited if len(cited) == 1 else [])
                if len(mine) != 1:
                    bad.append(f"README: {s!r}: {m.group(0)}: which of {cited} it counts is not said")
                    continue
                want, source = records.get(mine[0]), mine[0]
                if want is None:
                    bad.append(f"README: {s!r}: {mine[0]} is not a committed playback record")
                    continue
            elif command and (got := command_points(command.group(1))):
                want, source = got[1], f"`{command.group(1)}`"
            else:
                continue
            if n != want:
                bad.append(f"README: {s!r}: {m.group(0)}, but {source} gives {want} points")
    return bad


def committed_records() -> dict[str, int]:
    return {str(p.relative_to(ROOT)): read_record(p.read_text())[2]
            for p in SAMPLES.glob("*.playback.txt")}


def test_readme_playback_point_counts_are_what_ci_and_the_records_play_back():
    bad = point_problems(README.read_text(), ci_points(), committed_records())
    assert not bad, "\n".join(bad)


def test_readme_names_the_point_count_of_each_cell_ci_plays_back():
    """Every cell of tests/test_playback.py has its count in a sentence citing it."""
    text = README.read_text()
    ci = ci_points()
    cited = [s for s in sentences(text) if "tests/test_playback.py" in s]
    for cell, n in ci.items():
        assert any(cell in s and re.search(rf"\b{n:,} points\b|\b{n} points\b", s) for s in cited), \
            f"README gives no count of {cell}'s CI playback ({n} points, citing tests/test_playback.py)"


def plantings(text: str, pattern: str, repl: str):
    """``text`` with one match of ``pattern`` replaced by ``repl``, for each match in turn."""
    for m in re.finditer(pattern, text):
        yield text[:m.start()] + m.expand(repl) + text[m.end():]


def test_a_wrong_point_count_planted_in_readme_fails():
    """Deliberate test faults: dlxtp_1's CI count of the previous release (533) in place of
    today's, and the count of the flop's record of the previous release (1160) in place of
    the committed record's."""
    text = README.read_text()
    ci, records = ci_points(), committed_records()
    want = ci["dlxtp_1"]
    hits = [bad for planted in plantings(text, rf"\b{want}(\s+)points\b", r"533\1points")
            if (bad := point_problems(planted, ci, records))]
    assert any(len(b) == 1 and "533 points" in b[0] and "tests/test_playback.py on dlxtp_1" in b[0]
               and f"gives {want} points" in b[0] for b in hits), hits
    for cell in ("sdfxtp_1", "dlxtp_1"):                  # the records README counts from
        (rec,) = [r for r in records if f"{KIT}{cell}__" in r]
        n = records[rec]
        hits = [bad for planted in plantings(text, rf"\b{n}(\s+)points\b", r"1160\1points")
                if (bad := point_problems(planted, ci, records))]
        assert any(len(b) == 1 and "1160 points" in b[0] and b[0].endswith(f"but {rec} gives {n} points")
                   for b in hits), (rec, hits)


# ======================================================================================
# The committed playback records against the Liberty beside them
# ======================================================================================

def record_problems(record: Path, text: str) -> list[str]:
    command, tables, total = read_record(text)
    got = command_points(command)
    lib = record.with_name(record.name.replace(".playback.txt", ".lib"))
    if got is None or got[0] != lib:
        return [f"{record.name}: its first line `{command}` does not play back {lib.name}"]
    cell = played_cell(command, lib)
    most = re.search(r"--most (\d+)", command)
    want = table_points(lib, cell, int(most.group(1)) if most else None)
    bad = [f"{record.name}: lists {a} {t}, which {lib.name} does not hold" for a, t in tables if (a, t) not in want]
    bad += [f"{record.name}: does not list {a} {t}, which {lib.name} holds" for a, t in want if (a, t) not in tables]
    bad += [f"{record.name}: {a} {t}: {tables[(a, t)]} points, but `{command}` plays back {n} there"
            for (a, t), n in want.items() if (a, t) in tables and tables[(a, t)] != n]
    if total != sum(tables.values()):
        bad.append(f"{record.name}: its count {total} is not the sum of its tables' ({sum(tables.values())})")
    return bad


RECORDS = sorted(SAMPLES.glob("*.playback.txt"))


def test_there_is_a_committed_playback_record():
    assert RECORDS, "no samples/*.playback.txt"


@pytest.mark.parametrize("record", RECORDS, ids=[r.name for r in RECORDS])
def test_a_committed_playback_record_lists_the_tables_its_liberty_holds(record):
    bad = record_problems(record, record.read_text())
    assert not bad, "\n".join(bad)


def test_a_record_of_tables_the_liberty_no_longer_holds_fails():
    """Deliberate test faults, each in a copy of the record: a table added (CLK->D setup of
    the flop's earlier sample), one taken out, and the first line's --cell naming another cell."""
    rec = SAMPLES / f"{KIT}sdfxtp_1__tt_025C_1v80.playback.txt"
    text = rec.read_text()
    lines = text.splitlines(keepends=True)
    at = next(i for i, ln in enumerate(lines) if RECORD_LINE.match(ln))
    extra = "  CLK->D setup_rising rise_constraint: 81 points, 0 outside; worst +1.50 ps (30% of its 5.00 ps)\n"
    added = "".join(lines[:at] + [extra] + lines[at:])
    assert any("CLK->D setup_rising rise_constraint, which" in b for b in record_problems(rec, added))
    gone = "".join(lines[:at] + lines[at + 1:])
    a, t = RECORD_LINE.match(lines[at]).group(1, 2)
    assert any(f"does not list {a} {t}" in b for b in record_problems(rec, gone))
    # the first line's command playing back another cell than the file's
    other = re.sub(r"--cell \S+ ", f"--cell {KIT}dlxtp_1 ", text, count=1)
    assert other != text
    assert any("which sky130_fd_sc_hd__sdfxtp_1__tt_025C_1v80.lib does not hold" in b
               for b in record_problems(rec, other)), record_problems(rec, other)
    # without --cell it plays back the file's own cell: the record still holds
    assert record_problems(rec, re.sub(r"--cell \S+ ", "", text, count=1)) == []


def report_problems(lib: Path, report: dict) -> list[str]:
    """A committed short report (`bulty char --short-report`, written with the Liberty beside
    it) against that Liberty: each timing class its kit check kept is an arc the file holds,
    each it left out one the file does not hold, and every grid-rule table the file holds
    has the report's axes (to the 4 decimals the file writes)."""
    cell = lib.name[len(KIT):].split("__")[0]
    model, spec = read_reference(lib), cell_spec(f"{KIT}{cell}")
    classes = report["kit_check"]["classes"]
    bad = []
    for arc in spec.arcs:
        mine = {k: c["kept"] for k, c in classes.items() if k.startswith(arc.name + " ") or k == arc.name}
        if not mine:
            bad.append(f"{lib.name}: its report's kit check has no class of {arc.name}")
            continue
        held = model.has_arc(spec, arc)
        if held != all(mine.values()):
            bad.append(f"{lib.name}: {arc.name} {'held' if held else 'not held'}, but its report "
                       f"{'keeps' if all(mine.values()) else 'leaves out'} {sorted(mine)}")
        for table, rule in report.get("grid_rule", {}).get(arc.name, {}).items():
            if held and model.has_table(spec, arc, table):
                grid, _ = model.table(spec, arc, table)
                axes = ([round(x, 4) for x in grid.index_1], [round(x, 4) for x in grid.index_2])
                want = ([round(x, 4) for x in rule["index_1"]], [round(x, 4) for x in rule["index_2"]])
                if not all(len(a) == len(w) and all(abs(x - y) <= 1.0001e-4 for x, y in zip(a, w))
                           for a, w in zip(axes, want)):
                    bad.append(f"{lib.name}: {arc.name} {table}: axes {axes}, its report's grid rule {want}")
    return bad


@pytest.mark.parametrize("cell", cell_names())
def test_a_committed_report_keeps_what_its_liberty_holds(cell, reports):
    bad = report_problems(sample(cell), reports[cell])
    assert not bad, "\n".join(bad)


def test_a_report_that_keeps_a_class_its_liberty_left_out_fails(reports):
    """A deliberate test fault: sdfxtp_1's report with CLK->D setup marked kept."""
    rep = json.loads(json.dumps(reports["sdfxtp_1"]))
    rep["kit_check"]["classes"]["CLK->D setup_rising"]["kept"] = True
    bad = report_problems(sample("sdfxtp_1"), rep)
    assert len(bad) == 1 and "CLK->D setup_rising not held" in bad[0], bad


# ======================================================================================
# The accuracy budget
# ======================================================================================

BUDGET_LINE = re.compile(r"^(ok  |MISS) (\S+) (\S+ \S+) (\w+) \(([^)]*)\): ([+-][\d.]+) ?(ps|%)$")


def read_budget_record(text: str) -> dict:
    """The record of `python -m bulty.char.budget --check REF`: its command, every point's
    error (ps, or % of a delay or slew), the summary's count and worst values."""
    lines = text.splitlines()
    assert lines[0].startswith("# python -m bulty.char.budget --check "), lines[0]
    points = {}
    for ln in lines[1:]:
        m = BUDGET_LINE.match(ln)
        if m:
            key = (m.group(2), m.group(3), m.group(4), tuple(float(x) for x in m.group(5).split(",") if x.strip()))
            points[key] = (m.group(1) == "ok  ", float(m.group(6)))
    s = re.search(r"^budget: (\d+)/(\d+) points within it; worst constraint ([\d.]+) ps .*worst delay or slew "
                  r"([\d.]+)%", text, re.M)
    assert s, "the record holds no `budget: ...` summary line"
    return dict(command=lines[0][2:].split(" (")[0], points=points, ok=int(s.group(1)), n=int(s.group(2)),
                worst_constraint=float(s.group(3)), worst_delay=float(s.group(4)))


def _same_point(words: str, key, coords: list[float]) -> bool:
    """A README description "dlxtp_1 hold rise_constraint" / "sdfxtp_1 CLK->Q rise_transition"
    and its coordinates (ns, pF), against a record's point."""
    cell, arc, table, point = key
    w = words.split()
    if not (cell.endswith(w[0]) and w[-1] == table):
        return False
    arc_words = set(re.split(r"[ _]", arc)) | set(arc.split())
    if not all(x in arc_words for x in w[1:-1]):
        return False
    return len(coords) == len(point) and all(abs(c - p) <= 5e-4 + 1e-3 * abs(p) for c, p in zip(coords, point))


def budget_problems(text: str, record: dict, reference: list) -> list[str]:
    bad = []
    ref = {(p.cell, p.arc, p.table, tuple(p.point)) for p in reference}
    con = {k: e for k, (_, e) in record["points"].items() if k[2] in CONSTRAINT_TABLES}
    dly = {k: e for k, (_, e) in record["points"].items() if k[2] not in CONSTRAINT_TABLES}
    worst_c = max(con, key=lambda k: abs(con[k]))
    worst_d = max(dly, key=lambda k: abs(dly[k]))
    found = False
    for s in sentences(text):
        m = re.search(r"(\d+) of (\d+) points within the budget", s)
        if not m:
            continue
        found = True
        if (int(m.group(1)), int(m.group(2))) != (record["ok"], record["n"]) or record["n"] != len(ref):
            bad.append(f"README: {s!r}: {m.group(0)}, but the record gives {record['ok']} of {record['n']} "
                       f"and the reference holds {len(ref)} points")
        c = re.search(r"worst constraint ([\d.]+) ps \(([^)]*?) at ([\d.]+)(?: / ([\d.]+))? ns\)", s)
        if not c:
            bad.append(f"README: {s!r}: no `worst constraint X ps (cell arc table at a / b ns)`")
        else:
            if abs(float(c.group(1)) - record["worst_constraint"]) > 5e-4:
                bad.append(f"README: {s!r}: worst constraint {c.group(1)} ps, but the record gives "
                           f"{record['worst_constraint']:.3f} ps")
            coords = [float(x) for x in c.group(3, 4) if x]
            if not _same_point(c.group(2), worst_c, coords):
                bad.append(f"README: {s!r}: worst constraint at {c.group(2)} {coords}, but the record's "
                           f"worst is {worst_c}")
            if not any(_same_point(c.group(2), k, coords) for k in ref):
                bad.append(f"README: {s!r}: {c.group(2)} at {coords} is no point of the committed reference")
        d = re.search(r"worst delay or slew ([\d.]+) % \(([^)]*?) at ([\d.]+) ns, ([\d.]+) pF\)", s)
        if not d:
            bad.append(f"README: {s!r}: no `worst delay or slew Y % (cell arc table at s ns, l pF)`")
        else:
            if abs(float(d.group(1)) - record["worst_delay"]) > 5e-4:
                bad.append(f"README: {s!r}: worst delay or slew {d.group(1)} %, but the record gives "
                           f"{record['worst_delay']:.3f} %")
            if not _same_point(d.group(2), worst_d, [float(d.group(3)), float(d.group(4))]):
                bad.append(f"README: {s!r}: worst delay or slew at {d.group(2)}, but the record's worst is {worst_d}")
    if not found:
        bad.append("README: no sentence gives `A of B points within the budget`")
    return bad


@pytest.fixture(scope="module")
def budget():
    assert BUDGET_RECORD.exists(), f"{BUDGET_RECORD} is not committed"
    pts, _ = load_budget(BUDGET_REF)
    return read_budget_record(BUDGET_RECORD.read_text()), pts


def test_the_budget_record_is_of_every_point_of_the_committed_reference(budget):
    record, pts = budget
    assert record["command"] == f"python -m bulty.char.budget --check {BUDGET_REF.relative_to(ROOT)}"
    assert set(record["points"]) == {(p.cell, p.arc, p.table, tuple(p.point)) for p in pts}
    assert record["n"] == len(pts) == len(record["points"])
    assert record["ok"] == sum(ok for ok, _ in record["points"].values())
    con = [abs(e) for (_, _, t, _), (_, e) in record["points"].items() if t in CONSTRAINT_TABLES]
    dly = [abs(e) for (_, _, t, _), (_, e) in record["points"].items() if t not in CONSTRAINT_TABLES]
    assert max(con) == pytest.approx(record["worst_constraint"], abs=5e-4)
    assert max(dly) == pytest.approx(record["worst_delay"], abs=5e-4)


def test_the_budget_record_is_what_ci_measures_afresh(kit, budget):
    """The record against CI's own run of the check (tests/test_accuracy.py's measurement,
    made once per test run and shared): every point's error the same, a constraint to one
    bisection step (0.02 ps: where a search starts may move its last step) and the 0.001 ps
    printed, a delay or slew to the 0.001 % printed. A change of settings or decks that
    moves a point shows here, and so does the README figure taken from the record."""
    from bulty.char.budget import RESOLUTION, judge, measure
    from bulty.spice.accuracy import PRODUCT
    from conftest import _jobs, _once
    record, pts = budget
    _, ref = load_budget(BUDGET_REF)
    prod = _once("budget", lambda folder: measure(kit, pts, PRODUCT, folder / "product", jobs=_jobs()))
    bad = []
    for r in judge(ref, prod, points=pts):
        key = (r.cell, r.arc, r.table, tuple(r.point))
        ok, err = record["points"][key]
        if r.table in CONSTRAINT_TABLES:
            if abs(r.error * 1e12 - err) > RESOLUTION * 1e12 + 1e-3:
                bad.append(f"{key}: {r.error * 1e12:+.3f} ps afresh, the record {err:+.3f} ps")
        elif abs(r.error * 100 - err) > 1.5e-3:
            bad.append(f"{key}: {r.error:+.3%} afresh, the record {err:+.3f}%")
        if ok != r.ok:
            bad.append(f"{key}: {'ok' if r.ok else 'MISS'} afresh, the record {'ok' if ok else 'MISS'}")
    assert not bad, "the record of tests/cases/accuracy/check.txt is not CI's measurement:\n" + "\n".join(bad)


def test_readme_budget_figures_are_the_record(budget):
    bad = budget_problems(README.read_text(), *budget)
    assert not bad, "\n".join(bad)


def test_a_wrong_budget_figure_planted_in_readme_fails(budget):
    """Deliberate test faults: the previous reference's worst constraint (0.235 ps, at
    dlxtp_1's setup rise_constraint (0.115, 0.0707), no point of the committed reference),
    and a count one short."""
    record, pts = budget
    text = README.read_text()
    m = re.search(r"worst constraint [\d.]+ ps \([^)]*\)", text.replace("\n", " "))
    assert m
    old = re.compile(r"worst constraint\s+[\d.]+\s+ps\s+\([^)]*\)")
    planted = old.sub("worst constraint 0.235 ps (dlxtp_1 setup rise_constraint at 0.115 / 0.0707 ns)", text, 1)
    bad = budget_problems(planted, record, pts)
    assert any("0.235 ps" in b and f"{record['worst_constraint']:.3f}" in b for b in bad), bad
    assert any("no point of the committed reference" in b for b in bad), bad
    n = record["n"]
    short = re.sub(rf"{n}\s+of\s+{n}\s+points\s+within", f"{n - 1} of {n} points within", text, count=1)
    bad = budget_problems(short, record, pts)
    assert len(bad) == 1 and f"{n - 1} of {n}" in bad[0], bad


# ======================================================================================
# The kit-check medians of the library of record
# ======================================================================================

def class_tables(text: str) -> list[list[list[str]]]:
    """README's Markdown tables whose header names a cell's extracted column."""
    out, rows = [], []
    for line in text.splitlines() + [""]:
        if line.startswith("|"):
            rows.append([c.strip() for c in line.strip().strip("|").split("|")])
        else:
            if rows and any(re.search(r"\w+, extracted", h) for h in rows[0]):
                out.append([r for r in rows if not set("".join(r)) <= set("-: ")])
            rows = []
    return out


def _class_key(label: str, classes: dict) -> str | None:
    words = label.split()
    hits = []
    for key in classes:
        kw = set(key.split()) | set(re.split(r"[ _]", key)) | {p for a in key.split() if "->" in a for p in a.split("->")}
        if all(w in kw for w in words):
            hits.append(key)
    return hits[0] if len(hits) == 1 else None


def median_problems(text: str, reports: dict[str, dict]) -> list[str]:
    bad = []
    for table in class_tables(text):
        head = table[0]
        for col, h in enumerate(head):
            m = re.match(r"(\w+), extracted", h)
            if not m:
                continue
            cell = m.group(1)
            if cell not in reports:
                bad.append(f"README: column {h!r}: no committed report of {cell}")
                continue
            classes = reports[cell]["kit_check"]["classes"]
            for row in table[1:]:
                label = re.sub(r"\s*\(.*?\)", "", row[0]).strip()
                entry = row[col] if col < len(row) else ""
                if not entry:
                    continue
                for item in re.finditer(r"(?:([A-Z]+->[A-Z]+) )?(\d+\.\d) %((?: \([^)]*\))?)", entry):
                    name = f"{item.group(1)} {label}" if item.group(1) else label
                    key = _class_key(name, classes)
                    where = f"README: {h} / {row[0]}: {item.group(0)}"
                    if key is None:
                        bad.append(f"{where}: names no one class of the report ({sorted(classes)})")
                        continue
                    c = classes[key]
                    if abs(float(item.group(2)) - 100 * c["median_abs"]) > 0.05 + 1e-9:
                        bad.append(f"{where}, but the committed report gives {100 * c['median_abs']:.1f} % ({key})")
                    out = "left out" in item.group(3)
                    if out != (not c["kept"]):
                        bad.append(f"{where}: the committed report {'keeps' if c['kept'] else 'leaves out'} {key}")
    return bad


@pytest.fixture(scope="module")
def reports() -> dict[str, dict]:
    return {cell: json.loads(sample(cell).with_name(sample(cell).name.replace(".lib", ".report.json")).read_text())
            for cell in cell_names()}


def test_readme_extracted_medians_are_the_committed_reports(reports):
    text = README.read_text()
    assert len(class_tables(text)) >= 2, "README holds no class table with an extracted column"
    bad = median_problems(text, reports)
    assert not bad, "\n".join(bad)


def test_a_wrong_median_planted_in_readme_fails(reports):
    """A deliberate test fault: sdfxtp_1's CLK->Q delay median 0.5 points off."""
    text = README.read_text()
    m = reports["sdfxtp_1"]["kit_check"]["classes"]["CLK->Q rising_edge delay"]["median_abs"]
    real, wrong = f"| CLK->Q {100 * m:.1f} % |", f"| CLK->Q {100 * m + 0.5:.1f} % |"
    assert text.count(real) == 1, real
    bad = median_problems(text.replace(real, wrong), reports)
    assert len(bad) == 1 and f"CLK->Q {100 * m + 0.5:.1f} %" in bad[0], bad


# ======================================================================================
# Packages: a dependency is imported; a package the statement names and nothing imports
# is not a dependency, and README says so
# ======================================================================================

# a distribution's import name, where the two differ
IMPORTS = {"liberty-parser": "liberty", "pytest-xdist": "xdist"}


def dependencies() -> list[str]:
    import tomllib
    doc = tomllib.loads((ROOT / "pyproject.toml").read_text())
    return [re.split(r"[<>=!~ \[;]", d)[0] for d in doc["project"]["dependencies"]]


def imported() -> set[str]:
    """Top-level names that a Python file under bulty/ or tests/ imports."""
    names = set()
    for f in list((ROOT / "bulty").rglob("*.py")) + list((ROOT / "tests").rglob("*.py")):
        for m in re.finditer(r"^\s*(?:from\s+([\w]+)[\w.]*\s+import|import\s+([\w]+))", f.read_text(), re.M):
            names.add(m.group(1) or m.group(2))
    return names


def test_every_dependency_is_imported_and_scipy_is_named_as_not_installed():
    deps, used = dependencies(), imported()
    for d in deps:
        if d == "pytest-xdist":     # a pytest plugin: used as `pytest -n` (Makefile), never imported
            assert re.search(r"pytest -n ", (ROOT / "Makefile").read_text()), "pytest-xdist: no `pytest -n`"
            continue
        assert IMPORTS.get(d, d) in used, f"pyproject.toml depends on {d}, which no file under bulty/ or tests/ imports"
    assert "scipy" not in deps and "scipy" not in used
    packages = README.read_text().split("## Packages", 1)
    assert len(packages) == 2, "README has no Packages section"
    said = " ".join(packages[1].split())
    assert "scipy is not a dependency and is not installed" in said, said[:400]
