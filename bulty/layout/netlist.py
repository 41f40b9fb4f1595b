"""The shipped (plain) subckt of a cell: its transistors.

The kit's models set ``.option scale=1.0u``, so ``w=420000u`` means
420000e-6 scale units = 0.42 um. Sizes here are given in um.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from bulty.errors import BultyError

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "mil": 25.4e-6}
# the model files' `.option scale=1.0u`: one netlist length unit is one um
SCALE_UM = 1.0

_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(BultyError):
    """A subckt line bulty cannot read, or a device name it does not hold."""


def spice_number(text: str) -> float:
    m = _NUM.match(text)
    if not m:
        raise NetlistError(f"not a SPICE number: {text!r}")
    suf = m.group(2).lower()
    for key in ("meg", "mil"):
        if suf.startswith(key):
            return float(m.group(1)) * SUFFIX[key]
    return float(m.group(1)) * SUFFIX.get(suf[:1], 1.0)


@dataclass(frozen=True)
class NetDevice:
    name: str            # X0 ...
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_um: float
    l_um: float

    @property
    def kind(self) -> str:
        return "p" if "pfet" in self.model else "n"


def logical_lines(text: str) -> list[tuple[int, str]]:
    """(first physical line index, joined text) for each logical line (``+`` continuations)."""
    out: list[tuple[int, str]] = []
    for i, line in enumerate(text.splitlines()):
        s = line.strip()
        if s.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:])
        else:
            out.append((i, line))
    return out


def parse_subckt(text: str) -> tuple[str, list[str], list[NetDevice]]:
    """(cell, pins, transistors) of one ``.subckt ... .ends`` text."""
    cell, pins, devs = None, [], []
    for lineno, line in logical_lines(text):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            cell, pins = words[1], [w for w in words[2:] if "=" not in w]
        elif head[0] in "xm":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            params = {k.lower(): v for k, v in params.items()}
            if len(nodes) != 5 or "w" not in params or "l" not in params:
                raise NetlistError(f"{cell}: line {lineno + 1}: not a 4-terminal transistor: {line.strip()}")
            d, g, s, b, model = nodes
            devs.append(NetDevice(words[0], d, g, s, b, model,
                                  spice_number(params["w"]) * SCALE_UM,
                                  spice_number(params["l"]) * SCALE_UM))
    if cell is None:
        raise NetlistError("no .subckt line in the netlist text")
    return cell, pins, devs
