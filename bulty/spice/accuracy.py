"""ngspice's transient accuracy: the settings every characterisation deck runs with.

A transient's error has two sources that matter here. ``reltol`` bounds the
Newton iteration's relative error and, with ``trtol``, the local truncation
error that sets each time step: a looser reltol takes longer steps where the
circuit moves slowly. ``max_step`` caps the step where nothing moves at all
(flat inputs, a settled output), so that an edge that starts inside such a
stretch is not stepped over. trtol stays 1 (facts measured here: with the
default 7, reltol 1e-4 moved setup and hold by up to 35 ps near the
boundary).

Two kinds of deck need two settings (:class:`Accuracy`):

* ``tables``: one transient per point (delay and transition tables, pin
  capacitance, leakage). What sets reltol here is the fastest output edge:
  at the kit's smallest slew and load, CLK->Q and D->Q transitions of
  10-15 ps came out 0.3-1.2 % long at reltol 1e-5 whatever the maximum step
  (2 to 200 ps tried); 3e-6 missed by up to 0.31 %, 2e-6 by 0.21 %, and
  1.5e-6 kept every delay and slew within 0.10 %. These decks are a small
  share of a cell's transients (49 per delay table), so their cost hardly
  counts.
* ``search``: the bisections of setup, hold and min_pulse_width, which are
  nearly all of a cell's transients. A boundary moves with the settings by
  tenths of a ps: reltol 1e-5 kept every constraint within 0.24 ps of the
  reference at 20 to 200 ps maximum steps, 3e-5 moved them by up to 1.1 ps
  and 1e-4 by up to 3.5 ps; reltol 1e-5 with a 100 ps maximum step costs
  about 130 ms of CPU per sdfxtp_1 setup transient where 1.5e-6 costs 220 ms.

``REFERENCE`` is the tight setting the accuracy budget (bulty.char.budget,
tests/test_accuracy.py) measures the product against: reltol 1e-6 and a
0.999 ps maximum step (with exactly 1 ps, the sdfxtp_1 hold decks' stop time
falls half a step after the last waveform corner and ngspice stops with
"timestep too small"; 0.999 ps agrees with 1 ps within 0.015 ps and 0.09 %
where both run). ``PRODUCT`` is what bulty characterises with; the budget
holds it to constraints within 0.3 ps and delays and slews within 0.2 % of
the reference (:data:`bulty.gates.BUDGET_CONSTRAINT_ABS`,
:data:`bulty.gates.BUDGET_DELAY_REL`). Figures from the budget's points,
bisections to 0.02 ps (bulty.char.budget), CPU on a shared machine.
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Settings:
    reltol: float
    max_step: float          # s, the transient's largest time step
    trtol: float = 1.0

    def options(self) -> str:
        """The ``.options`` words of a deck."""
        return f"trtol={self.trtol:g} reltol={self.reltol:g}"

    def step(self) -> str:
        """The transient's print step and maximum step, as the deck writes them."""
        return f"{self.max_step:.3e}"


@dataclass(frozen=True)
class Accuracy:
    """The settings of each kind of deck: ``tables`` for one transient per point,
    ``search`` for the bisections (see the module's docstring)."""
    tables: Settings
    search: Settings


REFERENCE = Accuracy(tables=Settings(reltol=1e-6, max_step=0.999e-12),
                     search=Settings(reltol=1e-6, max_step=0.999e-12))
PRODUCT = Accuracy(tables=Settings(reltol=1.5e-6, max_step=100e-12),
                   search=Settings(reltol=1e-5, max_step=100e-12))
