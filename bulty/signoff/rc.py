"""Which RC extraction rules go with which process corner: the one place that pairs them.

OpenROAD extracts the routed design's wires (SPEF) with the kit's OpenRCX rules,
``libs.tech/openlane/rules.openrcx.sky130A.<nom|min|max>.calibre``, read in
place. The rules must match the corner of the Liberty being signed off: the
typical process (tt) with the nominal wires. The ff and ss corners, and their
min/max wires, come with the next release; until they are paired here, signing
off such a Liberty stops with a ``bulty:`` error naming its corner.
"""
from __future__ import annotations

import os
from pathlib import Path

from bulty.errors import BultyError
from bulty.kit import Kit

# process corner (default_operating_conditions "tt_025C_1v80" -> "tt") -> the kit's rules
RC_RULES = {"tt": "nom"}


class NoRcRules(BultyError):
    """A corner with no RC extraction rules paired with it."""


def process_corner(lib: str | os.PathLike) -> tuple[str, str]:
    """The Liberty's default_operating_conditions and its process corner: ("tt_025C_1v80", "tt")."""
    from bulty.char.reference import read_reference

    h = read_reference(lib).header
    return h.corner, h.process


def rules_for_process(kit: Kit, process: str, what: str = "") -> Path:
    """The kit's OpenRCX rules paired with ``process`` (``what`` names the file asking)."""
    which = RC_RULES.get(process)
    if which is None:
        paired = ", ".join(f"{c} -> {r}" for c, r in RC_RULES.items())
        raise NoRcRules(f"{what}process corner {process!r} has no RC extraction rules paired with it "
                        f"(bulty.signoff.rc.RC_RULES pairs {paired})")
    return kit.openrcx_rules(which)


def rules_for(kit: Kit, lib: str | os.PathLike) -> Path:
    """The kit's OpenRCX rules for the corner of the Liberty ``lib``."""
    corner, process = process_corner(lib)
    return rules_for_process(kit, process, f"{lib}: corner {corner}: ")
