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


# -- a netlist given as a file: its kind (and so its kit check's bound) from what it holds --------
def test_a_saved_extraction_reads_as_an_extraction_and_the_kits_subckt_as_plain(kit, char_netlist, tmp_path):
    """A netlist given with --netlist is judged against the kit like the kind it is: the
    extraction bulty saved beside its run (netlist.spice) is an extraction (10 %), whatever its
    name or first comment; the kit's subckt saved to a file is plain (25 %); each kind's
    changed copy keeps its kind."""
    ext = source.from_file(char_netlist, CELL)
    assert (ext.source, ext.file) == ("extracted", "netlist.spice")
    assert "read as an extraction" in ext.description
    renamed = tmp_path / "plain_looking_name.spice"
    renamed.write_text("* the kit's plain subckt (a misleading comment)\n" + ext.subckt)
    assert source.from_file(renamed, CELL).source == "extracted"
    plain = tmp_path / "kit_subckt.spice"
    plain.write_text("* Magic extraction with parasitic C (a misleading comment)\n" + kit.subckt(CELL))
    got = source.from_file(plain, CELL)
    assert got.source == "plain" and "read as a plain netlist" in got.description
    # one part of an extraction is enough: its wiring C alone, or its junction areas alone
    no_c = "\n".join(ln for ln in ext.subckt.splitlines() if not ln.startswith("C"))
    assert source.kind_of(no_c) == "extracted"
    only_c = kit.subckt(CELL).replace(".ends", "C0 D VGND 0.01886f\n.ends")
    assert source.kind_of(only_c) == "extracted"
    assert source.kind_of(kit.subckt(CELL)) == "plain"


def test_each_netlist_runs_in_its_own_folder(tmp_path):
    """A run on the plain subckt or on a file never lands in the extraction's run folder (the
    record `make` leaves there: netlist.spice, unchecked.lib, decks)."""
    net = tmp_path / "netlist.spice"
    net.write_text("* x\n")
    names = {source.run_name(_args(*a), CELL, "tt_025C_1v80") for a in ((), ("--plain",), ("--netlist", str(net)))}
    assert names == {f"{CELL}__tt_025C_1v80", f"{CELL}__tt_025C_1v80__plain", f"{CELL}__tt_025C_1v80__netlist"}


def test_the_kit_check_bound_follows_the_netlists_kind(monkeypatch, tmp_path):
    """bulty char's kit check takes 10 % for an extraction, 25 % for a plain netlist, given as
    a file or not; no kind passes unchecked."""
    from bulty.char import cli
    from bulty.gates import MEDIAN_EXTRACTED, MEDIAN_PLAIN
    import bulty.char.vskit as vskit
    import bulty.char.write as write
    seen = []
    monkeypatch.setattr(write, "write_liberty", lambda *a, **k: tmp_path / "u.lib")
    monkeypatch.setattr(vskit, "compare", lambda *a, **k: {})
    monkeypatch.setattr(vskit, "summary", lambda classes, bound: seen.append(bound) or {})
    monkeypatch.setattr(vskit, "missing", lambda classes, bound: [])

    class Res:
        spec, leakage = None, {}
    for kind, want in (("extracted", MEDIAN_EXTRACTED), ("plain", MEDIAN_PLAIN)):
        assert cli.kit_check(Res(), None, 1.0, tmp_path, kind)["bound"] == want
    assert seen == [MEDIAN_EXTRACTED, MEDIAN_PLAIN]
    with pytest.raises(KeyError):
        cli.kit_check(Res(), None, 1.0, tmp_path, "netlist.spice")
