"""Characterise one cell at one corner: plan every procedure, run the pool, collect tables."""
from __future__ import annotations

import os
from dataclasses import dataclass, field, replace
from pathlib import Path

from bulty.char.cells import CellSpec, spec as cell_spec
from bulty.char.header import Header
from bulty.char.pool import Progress, Stats, drive
from bulty.char.procedures import Context, Table, named_grid, steps
from bulty.char.reference import Reference, reference
from bulty.kit import Kit
from bulty.spice.accuracy import PRODUCT, Accuracy
from bulty.spice.models import model_include


@dataclass
class CellResult:
    spec: CellSpec
    header: Header
    corner: str
    tables: dict[str, list[Table]]            # arc.name -> tables
    pin_caps: dict[str, dict[str, float]]     # pin -> rise/fall/capacitance (library units)
    constraints: dict[str, dict] = field(default_factory=dict)   # arc.name -> {(table, criterion): values,
                                                                 #   "grid_rule": Refined}
    leakage: dict = field(default_factory=dict)   # {"leakage": {when: value}, "cell_leakage_power": mean,
                                                  #  "leakage_record": per state} (library units)
    netlist: str = "kit"                      # where the subckt came from
    stats: Stats | None = None                # what the ngspice runs cost (bulty.char.pool.Stats)
    probe: dict = field(default_factory=dict)  # a clock gate's measured closing edge (bulty.char.gating)


def characterise(kit: Kit, cell: str, corner: str, run_root: str | os.PathLike,
                 jobs: int | None = None, subckt: str | None = None, netlist: str = "kit",
                 ref: Reference | None = None, arcs: list[str] | None = None,
                 grids: dict | None = None,
                 criteria: tuple[str, ...] = ("pushout", "pass_fail"), resume: bool = False,
                 predict=None, sim: Accuracy = PRODUCT, resolution: float | None = None,
                 progress: Progress | None = None, cell_level: bool = True,
                 trimmed: bool = True) -> CellResult:
    """Every arc of ``cell`` from ngspice, on the kit's netlist or on ``subckt`` (a changed copy).

    arcs: only these arc names (``"D->Q combinational"``); grids: fixed table
    points instead of the shipped ones refined by the grid rule (playback
    measures off the grid this way); criteria: the constraint criteria to
    measure (the tables carry ``pushout``; ``pass_fail`` goes to the report);
    resume: reuse the results of identical decks already run under ``run_root``;
    predict: on given grids, ``predict(arc, table, point)`` gives each bisection a
    first guess (s) (it narrows the search only: the result is still a simulated
    pass 1 ps above a simulated fail); sim: ngspice's accuracy settings (bulty.spice.accuracy);
    resolution: the bisections' final width (s; default the specification's 1 ps);
    progress: where progress lines go (bulty.char.pool.Progress; None: nowhere);
    cell_level: also the cell's pin capacitances and leakage (off: only the arcs);
    trimmed: the decks read a model include trimmed to the devices the subckt uses
    (bulty.spice.models; off: the kit's whole model library, as a baseline).
    """
    spec = whole = cell_spec(cell)
    if arcs is not None:
        unknown = set(arcs) - {a.name for a in spec.arcs}
        if unknown:
            raise KeyError(f"{cell} has no arc {sorted(unknown)}")
        spec = replace(spec, arcs=tuple(a for a in spec.arcs if a.name in arcs))
    subckt = subckt or kit.subckt(cell)      # a missing cell fails here, naming it
    ref = ref or reference(kit, corner)
    # the points bulty starts from: the shipped grids of every arc (constraint grids
    # then grow by the grid rule; the shipped points stay, so tables compare point by point)
    full = ref.grids(whole)
    # constraints are measured with the output at the smallest load of its delay tables
    delay_grids = [g for (arc, t), g in full.items() if t == "cell_rise"]
    load = min(min(g.index_2) for g in delay_grids)
    # pin capacitance: ramps of the first delay grid's middle slew
    cap_slew = sorted(delay_grids[0].index_1)[len(delay_grids[0].index_1) // 2]
    if grids is not None:
        grids = {k: named_grid(g, full[k], k[1]) for k, g in grids.items()}
    ctx = Context(hdr=ref.header, spec=spec, subckt=subckt,
                  model_lib=str(kit.model_lib), grids=grids or full,
                  pushout_pct=ref.pushout_pct(whole), constraint_load=load, cap_slew=cap_slew,
                  refine=grids is None, criteria=criteria, predict=predict, sim=sim,
                  **({} if resolution is None else {"resolution": resolution}))
    if trimmed:
        # absolute: each deck runs with its own run folder as ngspice's working directory
        ctx.models = str(model_include(kit.model_lib, ref.header.process, [subckt],
                                       Path(run_root).resolve() / "models"))
    probe = {}
    if spec.kind == "clock_gate":
        # which clock edge shuts the enable latch, measured before any check is run against it
        first, _ = drive({"closing_edge": steps(ctx, "closing_edge", None)}, Path(run_root), jobs, resume, None)
        probe = first["closing_edge"][1]
    procs = {arc.name: steps(ctx, arc.procedure, arc) for arc in spec.arcs}
    if cell_level:
        procs["pin_capacitance"] = steps(ctx, "pin_capacitance", None)
        procs["leakage"] = steps(ctx, "leakage", None)
    done, stats = drive(procs, Path(run_root), jobs, resume, progress)
    caps = done.pop("pin_capacitance")[1]["pin_capacitance"] if cell_level else {}
    leak = done.pop("leakage")[1] if cell_level else {}
    return CellResult(spec=spec, header=ref.header, corner=corner,
                      tables={n: tabs for n, (tabs, _) in done.items()},
                      pin_caps=caps, leakage=leak,
                      constraints={n: rep for n, (_, rep) in done.items() if rep},
                      netlist=netlist, stats=stats, probe=probe)
