"""Which netlist a cell is characterised on (bulty.char.source): the extraction is the
default (the library of record) and is used only when netgen matches it to the kit's
netlist; the plain subckt on request; a file's subckt by name."""
import argparse

import pytest

from bulty.char import source
from bulty.errors import BultyError

from conftest import CELL


def _args(*argv):
    p = argparse.ArgumentParser()
    source.add_arguments(p)
    return p.parse_args(list(argv))


def test_the_extraction_is_the_default_and_the_options_exclude_each_other(tmp_path):
    assert _args().source == "extracted" == source.DEFAULT
    assert _args("--plain").source == "plain"
    (tmp_path / "x.sp").write_text("* a netlist\n")
    assert _args("--netlist", str(tmp_path / "x.sp")).netlist == str(tmp_path / "x.sp")
    with pytest.raises(SystemExit):
        _args("--plain", "--extracted")


def test_extracted_netlist_has_parasitic_c_and_the_kits_ports(kit, tmp_path):
    net = source.netlist(kit, CELL, "extracted", tmp_path)
    from bulty.layout.netlist import parse_subckt
    assert net.subckt.splitlines()[0].split()[:2] == [".subckt", CELL]
    assert parse_subckt(net.subckt)[1] == parse_subckt(kit.subckt(CELL))[1]     # the kit's port order
    body = net.subckt.splitlines()[1:-1]
    assert sum(ln.startswith("X") for ln in body) == 18          # dlxtp_1's transistors
    assert sum(ln.startswith("C") for ln in body) > 10           # its wiring and coupling C
    assert "ad=" in net.subckt.lower() or "as=" in net.subckt.lower()   # junction geometry
    # written, it reads back as the same subckt
    again = source.from_file(net.write(tmp_path / "cell.spice"), CELL)
    assert again.subckt.split() == net.subckt.split()


def test_an_extraction_that_lvs_does_not_match_is_refused(kit, tmp_path, monkeypatch):
    import bulty.layout as layout

    real = layout.lvs

    def mismatch(kit_, cell, workdir=None):
        from dataclasses import replace
        return replace(real(kit_, cell, workdir), match=False, result_line="Final result: Netlists do not match.")
    monkeypatch.setattr(layout, "lvs", mismatch)
    with pytest.raises(BultyError, match=r"does not match the kit's netlist"):
        source.netlist(kit, CELL, "extracted", tmp_path)


def test_an_unknown_netlist_kind_is_an_error(kit, tmp_path):
    with pytest.raises(BultyError, match=r"no netlist kind 'spef'"):
        source.netlist(kit, CELL, "spef", tmp_path)


def test_plain_is_the_kits_subckt(kit, tmp_path):
    assert source.netlist(kit, CELL, "plain", tmp_path).subckt == kit.subckt(CELL)


def test_a_relative_runs_folder_gives_decks_an_absolute_model_include(kit, tmp_path, monkeypatch):
    """`bulty char --runs runs` (the default, relative): each deck runs with its own run
    folder as ngspice's working directory, so the trimmed model include it reads must be
    named by an absolute path (the runs are stopped before any ngspice)."""
    from pathlib import Path
    from bulty.char import characterise as ch

    class Stop(Exception):
        pass
    seen = []
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(ch, "steps", lambda ctx, name, arc: seen.append(ctx))
    monkeypatch.setattr(ch, "drive", lambda *a, **k: (_ for _ in ()).throw(Stop()))
    with pytest.raises(Stop):
        ch.characterise(kit, CELL, "tt_025C_1v80", "runs", arcs=[])
    models = Path(seen[0].models)
    assert models.is_absolute() and models.is_file(), models
    assert models.is_relative_to(tmp_path / "runs")
