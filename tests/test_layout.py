"""bulty.layout: Magic extraction of dlxtp_1, device mapping, border devices, LVS (and no pass
without it), W scaling (the tests' own scaler, tests/planted.py)."""
from __future__ import annotations

import random
import re
import tempfile

import pytest

from bulty import cli
from bulty.kit import MissingCell
from bulty.layout import (MappingError, analyse, border_devices, devices)
from bulty.layout.magic import parse_ext
from bulty.layout.match import map_devices
from bulty.layout.netgen import parse_output
from bulty.layout.netlist import NetDevice, parse_subckt
from conftest import ROOT
from planted import scale_widths, scaled_subckt

CELL = "sky130_fd_sc_hd__dlxtp_1"


@pytest.fixture(scope="module")
def run(kit, build_dir):
    # a fresh run folder per worker: pytest-xdist may build this fixture twice at once
    (build_dir / "layout").mkdir(exist_ok=True)
    return analyse(kit, CELL, tempfile.mkdtemp(prefix=f"{CELL}.", dir=build_dir / "layout"))


@pytest.fixture(scope="module")
def layout_devs(run):
    return parse_ext(run.workdir / f"{CELL}.ext")


@pytest.fixture(scope="module")
def shipped(kit):
    return parse_subckt(kit.subckt(CELL))


def test_dlxtp_has_two_n_and_two_p_border_devices(run):
    b = border_devices(run.devices)
    assert sorted((d.kind, d.border, d.name) for d in b) == [
        ("n", "left", "X12"), ("n", "right", "X8"), ("p", "left", "X13"), ("p", "right", "X17")]
    for kind in "np":
        row = [d for d in run.devices if d.kind == kind]
        xs = [d.gate_x_um for d in row]
        assert {d.name for d in row if d.gate_x_um == min(xs)} == {d.name for d in b if d.kind == kind and d.border == "left"}
        assert {d.name for d in row if d.gate_x_um == max(xs)} == {d.name for d in b if d.kind == kind and d.border == "right"}
    # the left borders are the GATE input inverter, the right ones the Q output driver
    assert {d.nets["g"] for d in b if d.border == "left"} == {"GATE"}
    assert all("Q" in (d.nets["s"], d.nets["d"]) for d in b if d.border == "right")


def test_gate_positions_and_kinds(run):
    by = {d.name: d for d in run.devices}
    assert by["X12"].gate_x_um == pytest.approx(0.47) and by["X13"].gate_x_um == pytest.approx(0.47)
    assert by["X8"].gate_x_um == pytest.approx(5.025) and by["X17"].gate_x_um == pytest.approx(5.025)
    assert all(0 < d.gate_x_um < 5.52 for d in run.devices)          # inside the 12-site cell
    assert {d.name for d in run.devices if d.kind == "p"} == {"X0", "X1", "X3", "X4", "X5", "X7", "X13", "X14", "X17"}
    assert all(d.model.startswith("sky130_fd_pr__pfet") == (d.kind == "p") for d in run.devices)


def test_mapping_is_one_to_one_with_equal_w_and_l(run, layout_devs, shipped):
    _, pins, net = shipped
    assert [d.name for d in run.devices] == [f"X{i}" for i in range(18)]
    assert len(layout_devs) == 18
    m = map_devices(layout_devs, net, pins, CELL)
    assert sorted(m) == list(range(18)) and sorted(m.values()) == list(range(18))
    for a, b in m.items():
        assert layout_devs[a].model == net[b].model
        assert layout_devs[a].w_um == pytest.approx(net[b].w_um, abs=1e-6)
        assert layout_devs[a].l_um == pytest.approx(net[b].l_um, abs=1e-6)
        assert layout_devs[a].gate == net[b].gate          # extracted names agree here
        assert {layout_devs[a].source, layout_devs[a].drain} == {net[b].source, net[b].drain}
    # the API's devices carry the netlist's own sizes
    for d, nd in zip(run.devices, net):
        assert (d.name, d.model, d.w_um, d.l_um) == (nd.name, nd.model, nd.w_um, nd.l_um)


def test_mapping_does_not_rely_on_internal_net_names(run, layout_devs, shipped):
    _, pins, net = shipped
    rng = random.Random(7)
    internal = sorted({n for d in net for n in (d.drain, d.gate, d.source, d.bulk)} - set(pins))
    rename = {n: f"n{i}" for i, n in enumerate(rng.sample(internal, len(internal)))}
    r = lambda n: rename.get(n, n)
    swapped = [NetDevice(d.name, r(d.source), r(d.gate), r(d.drain), r(d.bulk), d.model, d.w_um, d.l_um)
               for d in net]
    rng.shuffle(swapped)
    m = map_devices(layout_devs, swapped, pins, CELL)
    x_of = {swapped[b].name: layout_devs[a].gate_x_um for a, b in m.items()}
    assert x_of == {d.name: d.gate_x_um for d in run.devices}


def test_mapping_error_names_the_device(layout_devs, shipped):
    _, pins, net = shipped
    wrong = [NetDevice(d.name, d.drain, d.gate, d.source, d.bulk, d.model,
                       0.9 if d.name == "X4" else d.w_um, d.l_um) for d in net]
    with pytest.raises(MappingError, match=r"netlist device X4:"):
        map_devices(layout_devs, wrong, pins, CELL)
    rewired = [NetDevice(d.name, d.drain, "D" if d.name == "X9" else d.gate, d.source, d.bulk,
                         d.model, d.w_um, d.l_um) for d in net]
    with pytest.raises(MappingError, match=r"netlist devices? .*\bX9\b"):
        map_devices(layout_devs, rewired, pins, CELL)
    with pytest.raises(MappingError, match=r"layout device\(s\) .*#\d+ at x=4.95 .*g=a_713_21#"):
        map_devices(layout_devs, net[:-1], pins, CELL)


def test_netgen_lvs_matches(run):
    assert run.lvs.result_line == "Final result: Circuits match uniquely."
    assert run.lvs.match and run.lvs.topology_match and not run.lvs.property_errors
    assert "Number of devices: 18" in run.lvs.summary
    assert "Netlists match uniquely." in run.lvs.summary


def test_lvs_parse_flags_property_errors(run):
    text = run.lvs.report.read_text()
    bad = text.replace("Netlists match uniquely.", "Netlists match uniquely with property errors.") \
        + "\nProperty errors were found.\n"
    r = parse_output(bad, CELL, run.lvs.report)
    assert r.topology_match and r.property_errors and not r.match
    r = parse_output(text.replace("Circuits match uniquely.", "Netlists do not match."), CELL, run.lvs.report)
    assert not r.match and not r.topology_match


def test_scale_widths_changes_only_chosen_devices(kit):
    text = kit.subckt(CELL)
    new = scaled_subckt(kit, CELL, ["X8", "X12", "X13", "X17"], 1.25)
    old_lines, new_lines = text.split("\n"), new.split("\n")
    assert len(old_lines) == len(new_lines)
    changed = {o.split()[0] for o, n in zip(old_lines, new_lines) if o != n}
    assert changed == {"X8", "X12", "X13", "X17"}
    for o, n in zip(old_lines, new_lines):
        if o != n:   # only the w= value differs, suffix kept
            assert re.sub(r"\bw=\S+", "", o) == re.sub(r"\bw=\S+", "", n)
            assert re.search(r"\bw=\S+u\b", n)
    _, _, before = parse_subckt(text)
    _, _, after = parse_subckt(new)
    for b, a in zip(before, after):
        factor = 1.25 if b.name in ("X8", "X12", "X13", "X17") else 1.0
        assert a.w_um == pytest.approx(b.w_um * factor, rel=1e-9)
        assert (a.name, a.l_um, a.model, a.drain, a.gate, a.source, a.bulk) == \
            (b.name, b.l_um, b.model, b.drain, b.gate, b.source, b.bulk)
    assert "X12 a_27_47# GATE VGND VNB sky130_fd_pr__nfet_01v8 w=525000u l=150000u" in new
    assert "X17 VPWR a_713_21# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1250000u l=150000u" in new
    with pytest.raises(Exception, match="X99"):
        scale_widths(text, ["X99"], 2.0)


def test_unknown_cell_is_named(kit, build_dir, capsys):
    with pytest.raises(MissingCell, match="sky130_fd_sc_hd__nosuch_1"):
        devices(kit, "sky130_fd_sc_hd__nosuch_1", build_dir / "layout" / "nosuch")
    assert cli.main(["layout", "--cell", "sky130_fd_sc_hd__nosuch_1"]) == 2
    assert "sky130_fd_sc_hd__nosuch_1" in capsys.readouterr().err


def test_cli_report_matches_committed_report(build_dir, capsys):
    (build_dir / "layout").mkdir(exist_ok=True)
    out = build_dir / "layout" / "report.md"
    assert cli.main(["layout", "--cell", CELL, "--report", str(out),
                     "--workdir", tempfile.mkdtemp(prefix="cli.", dir=build_dir / "layout")]) == 0
    text = out.read_text()
    assert capsys.readouterr().out == text
    rows = [ln for ln in text.splitlines() if ln.startswith("| X")]
    assert [r.split("|")[1].strip() for r in rows] == [f"X{i}" for i in range(18)]
    assert sum(1 for r in rows if r.split("|")[7].strip()) == 4
    assert "LVS (netgen, extracted vs shipped netlist): match: Final result: Circuits match uniquely." in text
    assert (ROOT / "reports" / "layout" / f"{CELL}.md").read_text() == text


def test_layout_no_lvs_is_not_a_pass(kit, build_dir, capsys):
    """``bulty layout --no-lvs``: the device table, but exit 1 and a line saying LVS was not
    run, so this is not a pass (a verdict that did not run all its parts)."""
    (build_dir / "layout").mkdir(exist_ok=True)
    work = tempfile.mkdtemp(prefix="nolvs.", dir=build_dir / "layout")
    rc = cli.main(["layout", "--cell", CELL, "--no-lvs", "--workdir", work,
                   "--report", f"{work}/report.md"])
    captured = capsys.readouterr()
    assert rc == 1
    assert f"bulty layout: {CELL}: LVS not run (--no-lvs)" in captured.err and "not a pass" in captured.err
    assert "| X17 |" in captured.out
    assert captured.out.endswith("LVS (netgen): not run (--no-lvs), so this is not a pass.\n")
    assert "Final result" not in captured.out
    with open(f"{work}/report.md") as f:
        assert f.read() == captured.out


# -- parasitic extraction (the netlist the kit's tables were made on) -----------
from bulty.layout.magic import ExtractionError
from bulty.layout.pex import extracted_subckt, subckt_from_pex

PORTS = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_extracted_subckt_has_the_devices_junctions_and_wiring_caps(kit, build_dir):
    (build_dir / "layout").mkdir(exist_ok=True)
    text = extracted_subckt(kit, CELL, tempfile.mkdtemp(prefix="pex.", dir=build_dir / "layout"))
    lines = text.splitlines()
    assert lines[0] == f".subckt {CELL} {' '.join(PORTS)}" and lines[-1] == ".ends"
    devs = [ln for ln in lines if ln.startswith("X")]
    caps = [ln for ln in lines if ln.startswith("C")]
    assert len(devs) == 18
    # every device has its diffusion geometry, which the plain subckt lacks
    assert all(re.search(r"\bad=\S+ pd=\S+ as=\S+ ps=\S+ w=\S+ l=\S+$", d) for d in devs), devs[:2]
    assert "ad=" not in kit.subckt(CELL)
    # W and L as in the shipped netlist (um; the models' scale=1.0u)
    _, _, shipped = parse_subckt(kit.subckt(CELL))
    wl = lambda d: (re.search(r"\bw=(\S+)", d).group(1), re.search(r"\bl=(\S+)", d).group(1))
    assert sorted((float(w), float(l)) for w, l in map(wl, devs)) == \
        sorted((d.w_um, d.l_um) for d in shipped)
    assert len(caps) > 40 and "FLOATING" not in text
    # the internal storage node carries wiring C to Q's driver input
    total = sum(float(c.split()[3].rstrip("f")) for c in caps if "a_560_47#" in c.split()[1:3])
    assert total > 0.5, total             # fF


def test_pex_reader_names_file_and_line_of_what_it_cannot_read():
    good = "* SPICE3 file\n\nX0 Q A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1\n+ as=0.1 ps=1 w=0.42 l=0.15\n" \
           "C0 Q VGND 0.1f **FLOATING\n"
    out = subckt_from_pex(good, "c", ["A", "Q", "VGND", "VNB"], "c.spice")
    assert out.splitlines() == [".subckt c A Q VGND VNB",
                                "X0 Q A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15",
                                "C0 Q VGND 0.1f", ".ends"]
    with pytest.raises(ExtractionError, match=r"c.spice:3: .*R0 Q A 10"):
        subckt_from_pex(good.replace("\n\n", "\n\nR0 Q A 10\n", 1), "c", ["A", "Q"], "c.spice")
    with pytest.raises(ExtractionError, match=r"c.spice: port\(s\) VPB of c"):
        subckt_from_pex(good, "c", ["A", "Q", "VPB"], "c.spice")
    with pytest.raises(ExtractionError, match=r"c.spice:1: .*\.option scale"):
        subckt_from_pex(".option scale=1e-6\n" + good, "c", ["A"], "c.spice")
