"""The parse benchmark (bulty.bench.parse) runs bulty, liberty-parser and OpenSTA on
one Liberty file and gives plain, positive, finite figures. No timing bound is
asserted here: the speed target is what the benchmark reports, not a test."""
from __future__ import annotations

import math

from bulty.bench.parse import parse_benchmark

from conftest import CASES

CELLS_LIB = CASES / "liberty" / "cells.lib"     # cells inv, dff and buf


def test_parse_benchmark_runs_the_three_readers_and_gives_positive_figures():
    res = parse_benchmark(CELLS_LIB)
    assert set(res) == {"bulty", "liberty_parser", "sta", "ratio"}
    for reader in ("bulty", "liberty_parser", "sta"):
        assert {"seconds", "peak_mb", "cells"} <= set(res[reader]), res[reader]
    assert set(res["ratio"]) == {"seconds", "peak_mb"}
    for reader, figures in res.items():
        for name, value in figures.items():
            assert type(value) in (int, float), (reader, name, value)
            assert math.isfinite(value) and value > 0, (reader, name, value)
    # each reader did read the file: all three found its three cells
    assert [res[r]["cells"] for r in ("bulty", "liberty_parser", "sta")] == [3, 3, 3]
    b, p = res["bulty"], res["liberty_parser"]
    assert res["ratio"]["seconds"] == b["seconds"] / p["seconds"]
    assert res["ratio"]["peak_mb"] == b["peak_mb"] / p["peak_mb"]
