"""What characterisation takes from the kit's shipped Liberty *header*.

Units, thresholds, the slew derate and the operating conditions are read from
the shipped library of the corner and matched, never hard-coded here. The
shipped cell group of the same cell is read only for its table grids
(index_1/index_2), so that written and shipped tables share points; its
values are the reference the tests compare against, never copied.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from bulty.errors import BultyError

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def parse_unit(text: str, base: str) -> float:
    """'1ns' -> 1e-9 (base 's'); '1kohm' -> 1e3 (base 'ohm'); '1pf' -> 1e-12 (base 'f')."""
    m = re.fullmatch(r'\s*"?\s*([0-9.eE+-]+)\s*([fpnumk]?)(\w+)\s*"?\s*', text)
    if not m or m.group(3).lower() != base.lower():
        raise BultyError(f"cannot read unit {text!r} (expected a number, a prefix and {base!r})")
    return float(m.group(1)) * _SI[m.group(2)]


@dataclass(frozen=True)
class Header:
    """Units (SI value of one Liberty unit), thresholds (fractions of VDD), conditions."""
    source: str                  # the shipped file read
    library: str
    corner: str                  # e.g. tt_025C_1v80
    time_unit: float             # s
    cap_unit: float              # F
    voltage_unit: float          # V
    leakage_unit: float          # W, leakage_power_unit
    vdd: float                   # V, operating_conditions voltage
    temperature: float           # degC
    process: str                 # model section of sky130.lib.spice: tt, ss, ff, ...
    in_rise: float
    in_fall: float
    out_rise: float
    out_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float

    @classmethod
    def from_attrs(cls, attrs: dict[str, str], source: str, library: str) -> "Header":
        """Build from the library group's attributes, as raw Liberty value strings.

        Needed: time_unit, voltage_unit, leakage_power_unit, capacitive_load_unit (as "1.0,pf"),
        default_operating_conditions, and the operating_conditions voltage and
        temperature (as "oc_voltage", "oc_temperature"), thresholds and derate.
        """
        def need(key: str) -> str:
            if key not in attrs:
                raise BultyError(f"{source}: library header has no {key}")
            return attrs[key].strip().strip('"')

        def pct(key: str) -> float:
            return float(need(key)) / 100.0

        cap_num, cap_u = [x.strip().strip('"') for x in need("capacitive_load_unit").split(",")]
        corner = need("default_operating_conditions")
        m = re.match(r"([a-z]+)_", corner)
        if not m:
            raise BultyError(f"{source}: cannot tell the process corner from {corner!r}")
        return cls(
            source=source, library=library, corner=corner,
            time_unit=parse_unit(need("time_unit"), "s"),
            cap_unit=float(cap_num) * parse_unit("1" + cap_u, "f"),
            voltage_unit=parse_unit(need("voltage_unit"), "V"),
            leakage_unit=parse_unit(need("leakage_power_unit"), "W"),
            vdd=float(need("oc_voltage")), temperature=float(need("oc_temperature")),
            process=m.group(1),
            in_rise=pct("input_threshold_pct_rise"), in_fall=pct("input_threshold_pct_fall"),
            out_rise=pct("output_threshold_pct_rise"), out_fall=pct("output_threshold_pct_fall"),
            slew_lower_rise=pct("slew_lower_threshold_pct_rise"),
            slew_upper_rise=pct("slew_upper_threshold_pct_rise"),
            slew_lower_fall=pct("slew_lower_threshold_pct_fall"),
            slew_upper_fall=pct("slew_upper_threshold_pct_fall"),
            slew_derate=float(need("slew_derate_from_library")),
        )
