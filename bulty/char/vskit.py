"""Written tables against the kit's shipped tables, by arc class.

The kit's tables were characterised on extracted netlists (junction areas,
wiring capacitance); the kit's plain subckt has neither, so delays on it run
15-30 % below the kit's. The statement's bound is on the median relative error
of each arc class: 10 % on extracted netlists (bulty's library of record), 25 %
on plain ones (acceptance B). A class that misses its bound is a model that
misses: :func:`missing` names it and ``bulty char`` leaves it out of the
written library. A histogram per class shows the spread.

Every point's error is relative to the kit's value at that point,
(written - kit) / |kit| (``bulty.gates.kit_relative_error``): delays,
transitions, setup and hold times, pulse widths, pin capacitances
(``rise_capacitance`` and ``fall_capacitance`` of every input pin, the class
``pin capacitance``) and leakage (one value per ``when`` state, the class
``leakage``). Two rules set points apart, both the project's:

* a setup or hold value of the kit within one bisection step (1 ps) of zero
  is divided by that step, not by itself (no characterised cell's kit table
  holds one);
* a min_pulse_width point where both tables hold one full ramp (slew / 0.6,
  the narrowest full-swing pulse: bulty writes it where the cell's own limit
  lies below it, and the kit's slow-slew points are exactly it) is fixed by
  construction in both files and measures nothing about the cell: it is left
  out of the class's median and named in ``ClassErrors.set_aside``. A class
  with no measured point left cannot be judged and does not pass.
"""
from __future__ import annotations

import io
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bulty.char.cells import CellSpec
from bulty.char.compare import lookup
from bulty.char.pulse import PULSE_HIGH, header_ramp_limit
from bulty.char.reference import CONSTRAINT_TABLES, Reference, read_reference, tables_of
from bulty.errors import BultyError
from bulty.fsutil import write_atomic
from bulty.gates import at_ramp_floor, kit_relative_error, median_abs, median_ok


def arc_class(arc, table: str) -> str:
    """'D->Q combinational delay', '... transition', 'GATE->D setup_falling', ..."""
    if table in CONSTRAINT_TABLES:
        return arc.name
    return f"{arc.name} {'transition' if table.endswith('transition') else 'delay'}"


@dataclass
class ClassErrors:
    name: str
    errors: list[float]          # relative, signed
    points: list[str]
    set_aside: list[str] = field(default_factory=list)   # points fixed by construction in both files
    kit: list[float] = field(default_factory=list)        # the kit's value at each point (SI units)

    @property
    def median_abs(self) -> float:
        """The median |error| over the measured points (nan where there is none)."""
        return median_abs(self.errors) if self.errors else float("nan")

    def ok(self, bound: float) -> bool:
        return median_ok(self.errors, bound)


PIN_CAP = "pin capacitance"
LEAKAGE = "leakage"
PIN_CAP_ATTRS = ("rise_capacitance", "fall_capacitance")


def compare(written: str | os.PathLike, kit_ref: Reference, spec: CellSpec,
            leakage: dict | None = None) -> dict[str, ClassErrors]:
    """Every arc class of ``written`` against ``kit_ref`` at the kit's own points; the
    leakage states from ``leakage`` (a report's ``{"leakage": {when: value}}``, in the
    written file's leakage_power_unit) when given, else from the file's groups."""
    ours = read_reference(written)
    out: dict[str, ClassErrors] = {}
    kt, ot = kit_ref.header.time_unit, ours.header.time_unit
    kc, oc = kit_ref.header.cap_unit, ours.header.cap_unit
    for arc in spec.arcs:
        for t in tables_of(arc):
            if not kit_ref.has_table(spec, arc, t):
                continue            # nothing of the kit's to compare (a clock gate's high pulse)
            kg, kv = kit_ref.table(spec, arc, t)
            og, ov = ours.table(spec, arc, t)
            kv = np.asarray(kv, float) * kt
            c = out.setdefault(arc_class(arc, t), ClassErrors(arc_class(arc, t), [], []))
            if not kg.index_2:
                # one axis (a pulse width), against the related pin's transition
                high = PULSE_HIGH[t]
                for i, x1 in enumerate(kg.index_1):
                    mine = lookup(og.index_1, (), ov, x1 * kt / ot) * ot
                    ref = kv.ravel()[i]
                    floor = header_ramp_limit(kit_ref.header, x1 * kt, high)
                    if at_ramp_floor(mine, floor) and at_ramp_floor(ref, floor):
                        c.set_aside.append(f"{t}[{i}]")
                        continue
                    c.errors.append(kit_relative_error(mine, ref, constraint=False))
                    c.points.append(f"{t}[{i}]")
                    c.kit.append(ref)
                continue
            constraint = t in CONSTRAINT_TABLES
            for i, x1 in enumerate(kg.index_1):
                for j, x2 in enumerate(kg.index_2):
                    q2 = x2 * (kt / ot if constraint else kc / oc)
                    mine = lookup(og.index_1, og.index_2, ov, x1 * kt / ot, q2) * ot
                    c.errors.append(kit_relative_error(mine, kv[i, j], constraint))
                    c.points.append(f"{t}[{i},{j}]")
                    c.kit.append(float(kv[i, j]))
    # pin capacitance: rise and fall of every input pin, relative to the kit's
    c = out.setdefault(PIN_CAP, ClassErrors(PIN_CAP, [], []))
    for p in spec.pins:
        if p.direction != "input":
            continue
        for k in PIN_CAP_ATTRS:
            ref = _pin_value(kit_ref, spec, p.name, k) * kc
            c.errors.append(kit_relative_error(_pin_value(ours, spec, p.name, k) * oc, ref, constraint=False))
            c.points.append(f"{p.name} {k}")
            c.kit.append(ref)
    # leakage: one value per `when` state, relative to the kit's, in watts
    kl, _ = kit_ref.leakage(spec)
    ol = dict(leakage["leakage"]) if leakage is not None else ours.leakage(spec)[0]
    # a state is its set of literals: the kit writes "CLK&!GATE&!GCLK&!SCE" where bulty
    # writes "CLK&!GATE&!SCE&!GCLK"; each is compared under the kit's spelling
    ol = {_same_state(kl, w, written): v for w, v in ol.items()}
    if set(kl) != set(ol):
        raise BultyError(f"{written}: {spec.name} leakage states {sorted(ol)} are not the kit's {sorted(kl)}")
    c = out.setdefault("leakage", ClassErrors("leakage", [], []))
    for w, ref in kl.items():
        c.errors.append(kit_relative_error(ol[w] * ours.header.leakage_unit, ref * kit_ref.header.leakage_unit,
                                           constraint=False))
        c.points.append(w)
        c.kit.append(ref * kit_ref.header.leakage_unit)
    return out


def _same_state(kit_states, w: str, where) -> str:
    """The kit's spelling of state ``w`` (the same literals in another order), else ``w``."""
    lits = frozenset(x.strip() for x in w.split("&"))
    for k in kit_states:
        if frozenset(x.strip() for x in k.split("&")) == lits:
            return k
    return w


def _pin_value(ref: Reference, spec: CellSpec, pin: str, attr: str) -> float:
    p = ref.cell(spec.name).group("pin", pin)
    v = None if p is None else p.value(attr)
    if v is None:
        raise BultyError(f"{ref.path}: {spec.name} pin {pin} has no {attr}")
    return float(v)


def missing(classes: dict[str, ClassErrors], bound: float) -> list[str]:
    """The classes whose median |error| exceeds ``bound``: models that miss."""
    return [n for n, c in classes.items() if not c.ok(bound)]


def summary(classes: dict[str, ClassErrors], bound: float) -> dict[str, dict]:
    """Per class: its median |error|, signed median, measured points, the points set aside
    (fixed by construction in both files), the bound, and whether it is kept (within the
    bound) or left out of the written library. A class with no measured point has no
    median (None) and is not kept."""
    def med(c, f):
        return round(f(c), 5) if c.errors else None
    return {n: {"median_abs": med(c, lambda c: c.median_abs), "median": med(c, lambda c: float(np.median(c.errors))),
                "points": len(c.errors), "set_aside": list(c.set_aside), "bound": bound, "kept": c.ok(bound)}
            for n, c in classes.items()}


def histogram_png(folder: str | os.PathLike, name: str) -> Path:
    """Where ``histograms`` puts the PNG of arc class ``name``."""
    return Path(folder) / (name.replace(">", "").replace(" ", "_") + ".png")


def histograms(classes: dict[str, ClassErrors], folder: str | os.PathLike, bound: float) -> list[Path]:
    """One PNG per arc class: the distribution of relative errors against the kit."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for c in classes.values():
        fig, ax = plt.subplots(figsize=(5, 3.2))
        ax.hist(np.asarray(c.errors) * 100, bins=20, color="#4477aa")
        for b in (-bound, bound):
            ax.axvline(b * 100, color="#aa3377", ls="--")
        ax.set_xlabel("error against the kit's table (%)")
        ax.set_ylabel("table points")
        med = f"{c.median_abs * 100:.1f} %" if c.errors else "no measured point"
        aside = f", {len(c.set_aside)} set aside" if c.set_aside else ""
        ax.set_title(f"{c.name}\nmedian |error| {med} over {len(c.errors)} points{aside} "
                     f"(bound {bound * 100:.0f} %)", fontsize=9)
        fig.tight_layout()
        buf = io.BytesIO()
        fig.savefig(buf, format="png", dpi=90)
        plt.close(fig)
        p = write_atomic(histogram_png(folder, c.name), buf.getvalue())
        paths.append(p)
    return paths
