"""The statement of work's figures, held once, here, and compared with what the project does.

The literals at the top are the statement's numbers and the project's own bounds (each
named as such). The tests compare them with the code's
constants (bulty.gates, the characterisation context), with the kit's shipped header, with
the written Liberty files (the committed sample and a fresh `bulty char`, the char_lib
fixture), with the sign-off constraints in sta/*.tcl against the README's table, and with the
RC rules paired with each corner. A mismatch names the figure, the file and both values.
"""
from __future__ import annotations

import re
from dataclasses import fields
from pathlib import Path

import pytest

from bulty.liberty.model import Group, unquote
from bulty.liberty.parser import read

from conftest import CELL, CORNER, FF_SAMPLE, ROOT

# == the statement's figures (Statement of work: bulty, a Python Liberty toolkit for teaching
# == sequential timing models, with layout-context derating), then the project's own bounds ==
DELAY_PCT = 5.0              # acceptance C: delay and slew, worst error at most 5 % ...
DELAY_PS = 2.0               # ... or 2 ps, whichever is larger
CONSTRAINT_PS = 5.0          # acceptance C: setup and hold, 5 ps absolute
PATH_PCT = 10.0              # acceptance C: a latch-borrowing path through dlxtp_1, 10 % (the CI check: whole timed paths)
MEDIAN_PLAIN_PCT = 25.0      # acceptance B: median error against the kit's tables, plain netlists
MEDIAN_EXTRACTED_PCT = 10.0  # the CI check: the same, extracted netlists
PUSHOUT_PCT = 10.0           # requirement 2: a 10 % CLK-to-Q pushout criterion
RESOLUTION_PS = 1.0          # requirement 2: setup and hold found by bisection to 1 ps
LIB_SIZE_KB = 50             # requirement 1: one file per cell and corner, each under 50 KB (1 KB = 1000 bytes)
IDSAT_SPREAD_PCT = {"nmos": 5.7, "pmos": 8.3}   # requirement 3: the reference's relative Idsat spreads
RC_RULES_OF_CORNER = {"tt": "nom"}   # the project's pairing: tt with the nominal extraction rules
GRID_RULE_PS = 2.0           # the project's bound: every interval's midpoint interpolates within 2 ps
SAMPLE_PS = 0.1              # the project's bound: a fresh run agrees with the committed sample within 0.1 ps
PULSE_PS = 5.0               # the project's bound: min_pulse_width, as setup and hold (acceptance C), 5 ps
CAP_PCT = 10.0               # the project's bound: pin capacitance, 10 %
LEAKAGE_PCT = 10.0           # the project's bound: leakage, 10 %
BUDGET_CONSTRAINT_PS = 0.3   # the project's bound, the accuracy budget: adopted settings keep constraints within 0.3 ps ...
BUDGET_DELAY_PCT = 0.2       # ... and delays and slews within 0.2 % of the tight reference
# ==========================================================================================

PS = 1e-12
SAMPLE = ROOT / "samples" / f"{CELL}__{CORNER}.lib"
README = ROOT / "README.md"


def _mismatches(rows) -> list[str]:
    """``rows``: (figure, file, the file's value, the value it should have, its name)."""
    return [f"{figure}: {where} has {got!r}, {name} says {want!r}"
            for figure, where, got, want, name in rows if not _same(got, want)]


def _same(got, want) -> bool:
    if isinstance(want, (int, float)) and isinstance(got, (int, float)):
        return got == pytest.approx(want, rel=1e-9, abs=1e-18)
    return got == want


# -- the code's constants ------------------------------------------------------------
def test_gates_hold_the_statements_tolerances():
    from bulty import gates
    g = "bulty/gates.py"
    bad = _mismatches([
        ("delay/slew relative tolerance", f"{g} DELAY_REL", gates.DELAY_REL, DELAY_PCT / 100, "the statement"),
        ("delay/slew absolute tolerance", f"{g} DELAY_ABS", gates.DELAY_ABS, DELAY_PS * PS, "the statement"),
        ("setup/hold tolerance", f"{g} CONSTRAINT_ABS", gates.CONSTRAINT_ABS, CONSTRAINT_PS * PS, "the statement"),
        ("timed path tolerance", f"{g} PATH_REL", gates.PATH_REL, PATH_PCT / 100, "the statement"),
        ("median bound, plain netlists", f"{g} MEDIAN_PLAIN", gates.MEDIAN_PLAIN,
         MEDIAN_PLAIN_PCT / 100, "the statement"),
        ("median bound, extracted netlists", f"{g} MEDIAN_EXTRACTED", gates.MEDIAN_EXTRACTED,
         MEDIAN_EXTRACTED_PCT / 100, "the statement"),
        ("CLK-to-Q pushout", f"{g} PUSHOUT", gates.PUSHOUT, PUSHOUT_PCT / 100, "the statement"),
        ("bisection resolution", f"{g} RESOLUTION", gates.RESOLUTION, RESOLUTION_PS * PS, "the statement"),
        ("Liberty file size limit", f"{g} LIB_SIZE_LIMIT", gates.LIB_SIZE_LIMIT, LIB_SIZE_KB * 1000,
         "the statement"),
        ("grid rule", f"{g} GRID_RULE_ABS", gates.GRID_RULE_ABS, GRID_RULE_PS * PS, "the project's bound"),
        ("fresh run against the sample", f"{g} SAMPLE_ABS", gates.SAMPLE_ABS, SAMPLE_PS * PS, "the project's bound"),
        ("min_pulse_width tolerance", f"{g} PULSE_ABS", gates.PULSE_ABS, PULSE_PS * PS, "the project's bound"),
        ("pin capacitance tolerance", f"{g} CAP_REL", gates.CAP_REL, CAP_PCT / 100, "the project's bound"),
        ("leakage tolerance", f"{g} LEAKAGE_REL", gates.LEAKAGE_REL, LEAKAGE_PCT / 100, "the project's bound"),
        ("accuracy budget, constraints", f"{g} BUDGET_CONSTRAINT_ABS", gates.BUDGET_CONSTRAINT_ABS,
         BUDGET_CONSTRAINT_PS * PS, "the accuracy budget"),
        ("accuracy budget, delays and slews", f"{g} BUDGET_DELAY_REL", gates.BUDGET_DELAY_REL,
         BUDGET_DELAY_PCT / 100, "the accuracy budget"),
        ("Idsat spreads", f"{g} IDSAT_SPREAD", gates.IDSAT_SPREAD,
         {k: v / 100 for k, v in IDSAT_SPREAD_PCT.items()}, "the statement"),
    ])
    assert bad == [], "\n".join(bad)


def test_characterisation_defaults_are_the_statements_pushout_and_resolution():
    """bulty.char.procedures.Context: the pushout (10 %) and the bisection's stop (1 ps)."""
    from bulty.char.procedures import Context
    default = {f.name: f.default for f in fields(Context)}
    where = "bulty/char/procedures.py Context"
    bad = _mismatches([
        ("CLK-to-Q pushout", f"{where}.pushout_pct", default["pushout_pct"], PUSHOUT_PCT / 100, "the statement"),
        ("bisection resolution", f"{where}.resolution", default["resolution"], RESOLUTION_PS * PS, "the statement"),
    ])
    assert bad == [], "\n".join(bad)


@pytest.mark.parametrize("cell", [CELL, "sky130_fd_sc_hd__sdfxtp_1"])
def test_shipped_header_pushout_is_the_statements(kit, cell):
    """The kit's constraint arcs of each characterised cell carry violation_delay_degrade_pct:
    the 10 % pushout."""
    from bulty.char.cells import spec
    from bulty.char.reference import reference
    ref = reference(kit, CORNER)
    got = ref.pushout_pct(spec(cell))
    bad = _mismatches([("CLK-to-Q pushout", f"{ref.path} violation_delay_degrade_pct of {cell}",
                        got * 100, PUSHOUT_PCT, "the statement")])
    assert bad == [], "\n".join(bad)


# -- the written Liberty: the committed sample and a fresh `bulty char` ------------------
@pytest.fixture(params=["sample", "char_lib", "ff_sample", "ff_fresh", "icg_lib", "sicg_lib", "icg_fresh"])
def written(request) -> Path:
    """The committed samples (dlxtp_1, sdfxtp_1, dlclkp_1, sdlclkp_4), or (in CI) a fresh
    characterisation (dlxtp_1 whole; sdfxtp_1 and dlclkp_1 at their fixed sample of points)."""
    return {"sample": SAMPLE, "ff_sample": FF_SAMPLE}.get(request.param) or request.getfixturevalue(request.param)


HEADER_NUMBERS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "default_max_transition",
    "nom_voltage", "nom_temperature", "nom_process",
)
HEADER_TEXTS = ("time_unit", "voltage_unit", "default_operating_conditions")
CONDITIONS = ("voltage", "process", "temperature")


def _header(lib, path) -> dict[str, object]:
    """The library-level figures the statement says to read from the shipped header and match."""
    out: dict[str, object] = {}
    for name in HEADER_NUMBERS:
        v = lib.value(name)
        out[name] = None if v is None else float(v)
    for name in HEADER_TEXTS:
        v = lib.value(name)
        out[name] = None if v is None else unquote(v)
    cap = lib.attr("capacitive_load_unit")
    out["capacitive_load_unit"] = None if cap is None else (float(cap.values[0]), unquote(cap.values[1]).lower())
    oc = lib.group("operating_conditions", out["default_operating_conditions"])
    for name in CONDITIONS:
        v = None if oc is None else oc.value(name)
        out[f"operating_conditions.{name}"] = None if v is None else float(v)
    out["operating_conditions.tree_type"] = None if oc is None else unquote(oc.value("tree_type") or "")
    return out


def test_written_header_matches_the_shipped_header(kit, written):
    """Thresholds, slew derate, units and operating conditions of the written file are the
    kit's tt header's (the statement: read them from the shipped header and match them)."""
    from bulty.char.reference import reference
    shipped = reference(kit, CORNER)
    ours, theirs = _header(read(written), written), _header(shipped.lib, shipped.path)
    bad = _mismatches([(name, str(written), ours[name], theirs[name], f"the shipped {shipped.path}")
                       for name in theirs])
    assert bad == [], "\n".join(bad)


def _axis(lib, table: Group, variable: str) -> list[float]:
    """The index of ``table`` along the template variable ``variable`` (empty if it has none)."""
    template = lib.group("lu_table_template", unquote(table.args[0]))
    assert template is not None, f"no lu_table_template {table.args[0]}"
    for k in ("1", "2", "3"):
        if unquote(template.value(f"variable_{k}") or "") == variable:
            own = table if table.attr(f"index_{k}") is not None else template
            return own.floats(f"index_{k}")
    return []


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def test_written_limits_are_the_ranges_the_tables_were_measured_over(written):
    """max_transition (default_max_transition and every pin's) is the largest input slew of the
    cell's delay tables; every pin's max_capacitance is the largest load of its delay tables:
    no limit sends a reader outside the measured grid, and none throws measured range away."""
    lib = read(written)
    (cell,) = lib.cells()
    pins = cell.groups("pin")
    slews = [x for p in pins for t in p.groups("timing") for name in DELAY_TABLES if t.group(name)
             for x in _axis(lib, t.group(name), "input_net_transition")]
    assert slews, f"{written}: {cell.name} has no delay table over input_net_transition"
    rows = [("default_max_transition", str(written), float(lib.value("default_max_transition")), max(slews),
             "the largest input_net_transition of the delay tables")]
    seen_cap = 0
    for p in pins:
        if p.value("max_transition") is not None:
            rows.append((f"pin {p.name} max_transition", str(written), float(p.value("max_transition")),
                         max(slews), "the largest input_net_transition of the delay tables"))
        loads = [x for t in p.groups("timing") for name in DELAY_TABLES if t.group(name)
                 for x in _axis(lib, t.group(name), "total_output_net_capacitance")]
        if p.value("max_capacitance") is not None or loads:
            seen_cap += 1
            got = None if p.value("max_capacitance") is None else float(p.value("max_capacitance"))
            rows.append((f"pin {p.name} max_capacitance", str(written), got, max(loads, default=None),
                         f"the largest total_output_net_capacitance of pin {p.name}'s delay tables"))
    assert seen_cap >= 1, f"{written}: no output pin with delay tables"
    bad = _mismatches(rows)
    assert bad == [], "\n".join(bad)


def test_written_file_is_under_50kb(written):
    size = written.stat().st_size
    assert size < LIB_SIZE_KB * 1000, f"file size: {written} has {size} bytes, the statement says under {LIB_SIZE_KB} KB"


# -- the sign-off constraints: sta/*.tcl against the README's table -----------------------
SDC_SCRIPTS = ("sta/signoff.tcl", "sta/borrow_lab.tcl", "sta/ffpath_lab.tcl", "sta/gated_lab.tcl")
UNIT = {"load": "pF", "case analysis": "logic", "propagated clock": "logic"}   # every other: a time, in ns
_OBJECT = {"[all_clocks]": "all clocks", "[all_inputs]": "all inputs", "[all_outputs]": "all outputs"}


def _readme_section(title: str) -> str:
    text = README.read_text()
    m = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## )", text, re.MULTILINE | re.DOTALL)
    assert m, f"README.md has no section '## {title}'"
    return m.group(1)


def _readme_table(section: str, first_column: str) -> list[list[str]]:
    """The rows of the table whose header starts with ``first_column``, cells stripped of `."""
    rows, inside = [], False
    for line in section.splitlines():
        if not line.startswith("|"):
            inside = False
            continue
        cells = [c.strip().strip("`") for c in line.strip().strip("|").split("|")]
        if cells[0] == first_column:
            inside = True
        elif inside and not set(cells[0]) <= {"-", ":"}:
            rows.append(cells)
    assert rows, f"README.md: no table starting with '| {first_column} |'"
    return rows


def readme_constraints() -> dict[tuple[str, str, str, str], tuple[tuple[float, ...], str]]:
    """(script, constraint, on, clock) -> (values, unit) from README's "Sign-off constraints"."""
    out = {}
    for script, constraint, on, clock, value in _readme_table(_readme_section("Sign-off constraints"), "script"):
        *numbers, unit = value.split()
        key = (script, constraint, on, clock)
        assert key not in out, f"README.md: two rows for {key}"
        out[key] = (tuple(float(x) for x in numbers), unit)
    return out


def _object(word: str) -> str:
    if word in _OBJECT:
        return _OBJECT[word]
    m = re.fullmatch(r"\[get_(?:ports|nets|pins) \{?([^}\]]*)\}?\]", word)
    assert m, f"cannot read the object {word!r}"
    return m.group(1).strip()


def tcl_constraints(script: str) -> dict[tuple[str, str, str, str], tuple[float, ...]]:
    """(script, constraint, on, clock) -> values of the SDC commands of an OpenSTA Tcl script.
    Variables set from ``bulty_param name default`` take their default."""
    variables: dict[str, str] = {}
    out: dict[tuple[str, str, str, str], tuple[float, ...]] = {}

    def put(constraint, on, clock, values):
        key = (script, constraint, on, clock)
        assert key not in out, f"{script}: {key} set twice"
        out[key] = tuple(float(v) for v in values)

    for raw in (ROOT / script).read_text().splitlines():
        line = raw.split(";#")[0].strip()
        if not line or line.startswith("#"):
            continue
        m = re.fullmatch(r"set (\w+)\s+\[bulty_param (\w+)\s+(\S+)\]", line)
        if m:
            variables[m.group(1)] = m.group(3)
            continue
        line = re.sub(r"\$(\w+)", lambda v: variables.get(v.group(1), v.group(0)), line)
        line = re.sub(r"\[list ([^\]]*)\]", r"{\1}", line)
        words = re.findall(r"\{[^}]*\}|\[[^\]]*\]|\S+", line)
        cmd, args = words[0], words[1:]
        if cmd == "create_clock":
            opts = dict(zip(args[:-1:2], args[1:-1:2]))
            name = opts["-name"]
            put("clock period", name, "", [opts["-period"]])
            put("clock waveform", name, "", opts["-waveform"].strip("{}").split())
        elif cmd in ("set_clock_transition", "set_input_transition", "set_load"):
            constraint = {"set_clock_transition": "clock transition", "set_input_transition": "input transition",
                          "set_load": "load"}[cmd]
            put(constraint, _object(args[-1]), "", [args[0]])
        elif cmd in ("set_input_delay", "set_output_delay"):
            opts = dict(zip(args[1:-1:2], args[2:-1:2]))
            put(cmd[4:].replace("_", " "), _object(args[-1]), opts["-clock"], [args[0]])
        elif cmd == "set_case_analysis":
            put("case analysis", _object(args[-1]), "", [args[0]])
        elif cmd == "set_propagated_clock":
            put("propagated clock", _object(args[-1]), "", [1])
        elif cmd.startswith("set_"):
            raise AssertionError(f"{script}: an SDC command the README's table has no column for: {line}")
    return out


def test_signoff_constraints_are_the_readmes(kit):
    readme = readme_constraints()
    tcl = {k: v for s in SDC_SCRIPTS for k, v in tcl_constraints(s).items()}
    bad = []
    for key in sorted(set(readme) | set(tcl)):
        script, constraint, on, clock = key
        figure = f"{constraint} on {on}" + (f" (clock {clock})" if clock else "")
        if key not in tcl:
            bad.append(f"{figure}: {script} does not set it, README.md says {readme[key][0]}")
        elif key not in readme:
            bad.append(f"{figure}: {script} has {tcl[key]}, README.md does not state it")
        else:
            values, unit = readme[key]
            if len(values) != len(tcl[key]) or not all(_same(a, b) for a, b in zip(tcl[key], values)):
                bad.append(f"{figure}: {script} has {tcl[key]}, README.md says {values}")
            if unit != UNIT.get(constraint, "ns"):
                bad.append(f"{figure} unit: README.md has {unit!r}, the Tcl's numbers are in {UNIT.get(constraint, 'ns')!r}")
    assert len(tcl) >= 18, sorted(tcl)
    # the Tcl's bare numbers are in the Liberty's units: ns and pF, the kit's header's
    from bulty.char.reference import reference
    h = reference(kit, CORNER).header
    bad += _mismatches([("time unit of the SDC numbers", str(h.source), h.time_unit, 1e-9, "README.md (ns)"),
                        ("load unit of the SDC numbers", str(h.source), h.cap_unit, 1e-12, "README.md (pF)")])
    assert bad == [], "\n".join(bad)


# -- the RC rules paired with each corner --------------------------------------------------
def test_rc_rules_paired_with_each_corner(kit):
    """tt goes with the kit's nominal OpenRCX rules (a file of the kit, read in place); every
    pair in bulty/signoff/rc.py names a file that exists; README.md states the same pairs."""
    from bulty.signoff import rc
    bad = _mismatches([(f"RC rules of corner {c}", "bulty/signoff/rc.py RC_RULES", rc.RC_RULES.get(c), want,
                        "the project's pairing") for c, want in RC_RULES_OF_CORNER.items()])
    for corner, which in rc.RC_RULES.items():
        p = kit.openrcx_rules(which)
        assert p.is_file() and p.is_relative_to(kit.root), p
    readme = {c: f for c, f in _readme_table(_readme_section("Sign-off constraints"), "process corner")}
    bad += _mismatches([(f"RC rules of corner {c}", "README.md", readme.get(c),
                         kit.openrcx_rules(w).name, "bulty/signoff/rc.py")
                        for c, w in rc.RC_RULES.items()])
    if set(readme) != set(rc.RC_RULES):
        bad.append(f"RC rule pairs: README.md has {sorted(readme)}, bulty/signoff/rc.py has {sorted(rc.RC_RULES)}")
    assert bad == [], "\n".join(bad)


def test_the_written_liberty_is_signed_off_with_the_nominal_rules(kit, written):
    from bulty.signoff import rc
    got = rc.rules_for(kit, written)
    want = kit.root / "libs.tech" / "openlane" / f"rules.openrcx.{kit.name}.{RC_RULES_OF_CORNER['tt']}.calibre"
    assert got == want, f"RC rules for {written} (tt): bulty/signoff/rc.py gives {got}, the project's pairing is {want}"
    assert want.is_file(), want


@pytest.mark.parametrize("corner", ["ss_100C_1v60", "ff_n40C_1v95"])
def test_a_corner_without_rc_rules_stops_signoff_naming_it(tmp_path, corner, capsys):
    """Until the ss and ff pairs come, `bulty signoff` on such a Liberty is a bulty: error (exit 2)
    naming the corner, before any tool runs."""
    from bulty.cli import main
    lib = tmp_path / f"{CELL}__{corner}.lib"
    lib.write_text(SAMPLE.read_text().replace(CORNER, corner))
    assert main(["signoff", "--lib", str(lib), "--out-dir", str(tmp_path / "so")]) == 2
    err = capsys.readouterr().err
    assert err.startswith("bulty: ") and f"corner {corner}" in err and f"{corner[:2]!r}" in err, err
    assert not (tmp_path / "so" / "synth").exists()
