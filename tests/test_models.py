"""The trimmed model include (bulty.spice.models.model_include).

Each netlist runs the same small deck twice, once with the kit's full
``.lib ... tt`` and once with the include written for it; the delays must
agree within 1e-4 ps. A device the include lacks fails in ngspice, a device
the section lacks fails before ngspice, and an unknown process is an error.
"""
from __future__ import annotations

import re
import tempfile
from pathlib import Path

import numpy as np
import pytest

from bulty.errors import BultyError, SimulationError
from bulty.spice.models import ModelError, model_include
from bulty.spice.run import parse_results, run_ngspice

pytestmark = pytest.mark.xdist_group("models")   # one worker: ngspice runs one at a time

LATCH = "sky130_fd_sc_hd__dlxtp_1"
FLOP = "sky130_fd_sc_hd__sdfxtp_1"
DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8"}
VDD = 1.8
RAMP = 0.1e-9            # s, 0 to VDD
LOAD = 5e-15             # F on Q
AGREE = 1e-16            # s: 1e-4 ps

# input edges (ns, level after the edge); pins not named here sit at 0. A delay: from the
# first 50 % crossing of an input pin after ``td`` ns (rising or not) to Q's (rising or not)
WAVES = {
    # transparent at first: D->Q rise at 1 ns and fall at 3 ns; closed at 5 ns, D rises at 6,
    # GATE->Q rise when it opens at 8 ns; closed at 10, D falls at 11, GATE->Q fall at 13 ns
    LATCH: dict(tstop=15e-9,
                waves={"GATE": (VDD, [(5, 0), (8, VDD), (10, 0), (13, VDD)]),
                       "D": (0.0, [(1, VDD), (3, 0), (6, VDD), (11, 0)])},
                meas={"d_q_rise": ("d", True, True, 0.5), "d_q_fall": ("d", False, False, 2.5),
                      "gate_q_rise": ("gate", True, True, 7.5), "gate_q_fall": ("gate", True, False, 12.5)}),
    # SCE = SCD = 0: a clock with D low clears Q (1 ns), CLK->Q rise at 4 ns, fall at 7 ns
    FLOP: dict(tstop=9e-9,
               waves={"CLK": (0.0, [(1, VDD), (2, 0), (4, VDD), (5, 0), (7, VDD), (8, 0)]),
                      "D": (0.0, [(2.5, VDD), (5.5, 0)])},
               meas={"clk_q_rise": ("clk", True, True, 3.5), "clk_q_fall": ("clk", True, False, 6.5)}),
}


def _ports(subckt: str) -> tuple[str, list[str]]:
    words = subckt.split("\n", 1)[0].split()
    return words[1], words[2:]


def _pwl(v0: float, edges: list[tuple[float, float]]) -> str:
    pts, v = [(0.0, v0)], v0
    for t_ns, v1 in edges:
        pts += [(t_ns * 1e-9, v), (t_ns * 1e-9 + RAMP, v1)]
        v = v1
    return "pwl(" + " ".join(f"{t:.6e} {x:g}" for t, x in pts) + ")"


def _deck(models: str, subckt: str, body: str, sources: dict[str, str] | None = None) -> str:
    """A deck: ``models`` (a .lib or .include line), the subckt, supplies, the cell with its
    inputs at ``sources`` (default 0 V) and 5 fF on Q, and the .control ``body``."""
    cell, ports = _ports(subckt)
    fixed = {"VPWR": f"{VDD}", "VPB": f"{VDD}", "VGND": "0", "VNB": "0"}
    src = [f"V{p} {p} 0 {fixed.get(p) or (sources or {}).get(p, '0')}" for p in ports if p != "Q"]
    return "\n".join([f"* {cell}", models, ".temp 25", subckt.rstrip(),
                      ".options trtol=1 reltol=1e-5", *src,
                      f"XDUT {' '.join(ports)} {cell}", f"CLOAD Q 0 {LOAD:g}",
                      ".control", "set num_threads=1", body, ".endc", ".end", ""])


def _crossing(t: np.ndarray, v: np.ndarray, rising: bool, after: float) -> float:
    """The first time after ``after`` that ``v`` crosses VDD/2 (linear between time points)."""
    s = v - VDD / 2
    hit = (s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0)
    k = np.nonzero(hit & (t[1:] > after))[0]
    assert k.size, f"no {'rising' if rising else 'falling'} crossing after {after:.3e} s"
    k = k[0]
    return float(t[k] + (VDD / 2 - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def _delays(models: str, subckt: str, folder: Path, name: str) -> dict[str, float]:
    """The deck's delays (s), from its waveforms written in full precision: ngspice's
    ``meas`` keeps 7 digits (1e-4 ps at 200 ps), too coarse to compare to 1e-4 ps; each
    is checked against ``meas`` to those 7 digits."""
    cell, _ = _ports(subckt)
    w = WAVES[cell]
    pins = sorted({pin for pin, *_ in w["meas"].values()})
    wave = f"{name}.wave.txt"
    body = [f"tran 20p {w['tstop']:.3e} 0 20p", "set numdgt=15", "set wr_singlescale",
            f"wrdata {wave} {' '.join(f'v({p})' for p in pins)} v(q)"]
    for key, (pin, rise_in, rise_q, td) in w["meas"].items():
        io = ("rise" if rise_in else "fall", "rise" if rise_q else "fall")
        body += [f"meas tran {key} trig v({pin}) val={VDD / 2:g} {io[0]}=1 td={td}n "
                 f"targ v(q) val={VDD / 2:g} {io[1]}=1 td={td}n", f"print {key}"]
    deck = _deck(models, subckt, "\n".join(body),
                 {p: _pwl(v0, edges) for p, (v0, edges) in w["waves"].items()})
    out = run_ngspice(deck, folder, f"{cell} ({name})", name=f"{name}.sp")
    meas = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}
    data = np.loadtxt(folder / wave)
    t, q = data[:, 0], data[:, -1]
    res = {}
    for key, (pin, rise_in, rise_q, td) in w["meas"].items():
        v = data[:, 1 + pins.index(pin)]
        res[key] = _crossing(t, q, rise_q, td * 1e-9) - _crossing(t, v, rise_in, td * 1e-9)
        assert res[key] == pytest.approx(meas[key], rel=1e-6, abs=1e-18), f"{name} {key}: ngspice meas {meas[key]}"
    return res


def _lib_line(kit) -> str:
    return f'.lib "{kit.model_lib}" tt'


def _include_line(path: Path) -> str:
    return f'.include "{path}"'


@pytest.fixture(scope="module")
def folder(build_dir) -> Path:
    # a fresh folder per worker: pytest-xdist may build this fixture twice at once
    (build_dir / "models").mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="run.", dir=build_dir / "models"))


@pytest.fixture(scope="module")
def netlists(kit, folder) -> dict[str, str]:
    """The subckts under test: the kit's plain latch and flop, and Magic's latch."""
    from bulty.layout.pex import extracted_subckt
    return {"dlxtp_1 kit": kit.subckt(LATCH), "sdfxtp_1 kit": kit.subckt(FLOP),
            "dlxtp_1 magic": extracted_subckt(kit, LATCH, folder / "pex")}


# -- the include ----------------------------------------------------------------------

def test_the_include_holds_the_three_devices_and_no_other(kit, netlists, folder):
    for name, sub in netlists.items():
        text = model_include(kit.model_lib, "tt", sub, folder / "inc").read_text()
        top = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
        assert top == DEVICES, name
        assert re.search(r"^\.option scale=1\.0u", text, re.MULTILINE), "the kit's W and L are in microns"
        assert "sw_func_tox_lv_ratio" in text and "MC_MM_SWITCH=0" in text
        assert "nshort_model.1 nmos" in text, "the binned model cards come with their subckt"


def test_one_file_per_content_shared_by_cells_and_written_atomically(kit, netlists, folder):
    dest = folder / "shared"
    paths = {model_include(kit.model_lib, "tt", sub, dest) for sub in netlists.values()}
    assert len(paths) == 1, "the same devices, one file"
    path = paths.pop()
    assert re.fullmatch(r"models_tt_[0-9a-f]{16}\.spice", path.name)
    assert model_include(kit.model_lib, "tt", [netlists["dlxtp_1 kit"]], dest) == path
    assert sorted(p.name for p in dest.iterdir()) == [path.name], "no temporary file is left"


def test_nested_device_subckts_come_with_their_parent(kit, folder):
    sub = ".subckt t a b c\nX1 a b c c sky130_fd_pr__nfet_g5v0d16v0 w=5 l=0.7\n.ends\n"
    text = model_include(kit.model_lib, "tt", sub, folder / "nested").read_text()
    top = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
    assert top == {"sky130_fd_pr__nfet_g5v0d16v0", "sky130_fd_pr__nfet_g5v0d16v0_base",
                   "sky130_fd_pr__model__parasitic__diode_pd2nw"}


@pytest.mark.parametrize("process", ["tt", "ff", "ss", "sf", "fs"])
def test_every_process_loads_its_own_parameters(kit, netlists, folder, process):
    sub = netlists["dlxtp_1 kit"]
    path = model_include(kit.model_lib, process, sub, folder / "proc")
    text = path.read_text()
    assert f"parameters_fet_{process}.spice" in text and f"section .lib {process} " in text
    # transparent (GATE high) with D high: Q high
    deck = _deck(_include_line(path), sub, 'op\necho "BULTY q $&v(q)"', {"GATE": f"{VDD}", "D": f"{VDD}"})
    out = run_ngspice(deck, folder / "proc", f"{LATCH} op ({process})", name=f"op_{process}.sp")
    assert parse_results(out)["q"] == pytest.approx(VDD, abs=1e-3)


# -- errors ---------------------------------------------------------------------------

def test_a_device_not_in_the_section_is_an_error_naming_it(kit, netlists, folder):
    sub = netlists["dlxtp_1 kit"].replace("sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__special_nfet_09v9", 1)
    dest = folder / "missing"
    with pytest.raises(ModelError, match=r"^bulty: device sky130_fd_pr__special_nfet_09v9 \(X\d+ at "):
        model_include(kit.model_lib, "tt", sub, dest)
    assert not dest.exists(), "nothing is written"
    assert issubclass(ModelError, SimulationError) and issubclass(ModelError, BultyError)


def test_a_deck_naming_a_device_missing_from_the_include_fails(kit, netlists, folder):
    path = model_include(kit.model_lib, "tt", netlists["dlxtp_1 kit"], folder / "inc")
    # the same cell with one pfet of another flavour: in the section, not in this include
    sub = netlists["dlxtp_1 kit"].replace("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8", 1)
    with pytest.raises(SimulationError, match=r"unknown subckt.*sky130_fd_pr__pfet_01v8 "):
        run_ngspice(_deck(_include_line(path), sub, "op"), folder / "missing_run", LATCH)


def test_an_unknown_process_is_an_error(kit, netlists, folder):
    with pytest.raises(ModelError, match=r"^bulty: process 'tx' is not a section of .*sky130\.lib\.spice "
                                         r"\(it has tt, sf, ff, ss, fs, "):
        model_include(kit.model_lib, "tx", netlists["dlxtp_1 kit"], folder / "tx")
    assert not (folder / "tx").exists()


# -- equivalence: the same delays -----------------------------------------------------

@pytest.mark.parametrize("name", ["dlxtp_1 kit", "sdfxtp_1 kit", "dlxtp_1 magic"])
def test_the_include_gives_the_delays_of_the_full_lib(kit, netlists, folder, name):
    sub = netlists[name]
    run = folder / name.replace(" ", "_")
    path = model_include(kit.model_lib, "tt", sub, run)
    full = _delays(_lib_line(kit), sub, run, "full")
    trim = _delays(_include_line(path), sub, run, "include")
    for key in full:
        assert 10e-12 < full[key] < 2e-9, f"{name} {key}: {full[key]:.4e} s is no delay"
        diff = abs(trim[key] - full[key])
        print(f"{name} {key}: full {full[key] * 1e12:.6f} ps, include {trim[key] * 1e12:.6f} ps, "
              f"differ {diff * 1e12:.2e} ps")
        assert diff <= AGREE, f"{name} {key}: {full[key]:.9e} s with .lib, {trim[key]:.9e} s with the include"


# what the include saves in load time is a benchmark figure (bulty bench), not a test


def test_a_netlist_of_several_subckts_resolves_its_own_cells_first(kit, folder):
    spare = kit.subckt("sky130_fd_sc_hd__macro_sparecell")       # X lines naming other cells
    with pytest.raises(ModelError, match=r"^bulty: device sky130_fd_sc_hd__(nand2_2|inv_2|nor2_2|conb_1) "):
        model_include(kit.model_lib, "tt", spare, folder / "spare")
    cells = ["sky130_fd_sc_hd__nand2_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nor2_2", "sky130_fd_sc_hd__conb_1"]
    path = model_include(kit.model_lib, "tt", [spare, *map(kit.subckt, cells)], folder / "spare")
    assert path.read_text().splitlines()[1] == ("* devices: sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt "
                                                "sky130_fd_pr__res_generic_po")
