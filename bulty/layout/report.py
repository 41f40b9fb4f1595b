"""The short Markdown report of a cell's layout devices and LVS result."""
from __future__ import annotations

from bulty.layout import Analysis


def markdown(a: Analysis, kit=None) -> str:
    devs = a.devices
    borders = [d for d in devs if d.border]
    lines = [f"# Layout devices of {a.cell}", ""]
    if kit is not None:
        base = kit.root.parent

        def rel(p):
            return f"$PDK_ROOT/{p.relative_to(base)}"
        lines += [f"Source: Magic extraction of `{rel(kit.mag(a.cell))}`, "
                  f"mapped one-to-one onto the subckt in `{rel(kit.spice_file)}`.", ""]
    lines += [
        "Border device: first (`left`) or last (`right`) gate column of its N or P "
        "diffusion row, whose diffusion edge faces the cell boundary. "
        "x is the gate centre line from the cell origin.", "",
        "| device | type | model | W (um) | L (um) | gate x (um) | border | g | d | s |",
        "|---|---|---|---:|---:|---:|---|---|---|---|",
    ]
    for d in devs:
        kind = "nfet" if d.kind == "n" else "pfet"
        lines.append(f"| {d.name} | {kind} | {d.model} | {d.w_um:g} | {d.l_um:g} | "
                     f"{d.gate_x_um:.3f} | {d.border or ''} | {d.nets['g']} | {d.nets['d']} | {d.nets['s']} |")
    nb = [d.name for d in borders if d.kind == "n"]
    pb = [d.name for d in borders if d.kind == "p"]
    lines += ["", f"Border devices: NMOS {', '.join(nb) or 'none'}; PMOS {', '.join(pb) or 'none'} "
              f"({len(nb)} N + {len(pb)} P of {len(devs)}).", ""]
    if a.lvs is not None:
        verdict = "match" if a.lvs.match else "MISMATCH"
        extra = " (property errors)" if a.lvs.property_errors else ""
        lines.append(f"LVS (netgen, extracted vs shipped netlist): {verdict}{extra}: {a.lvs.result_line}")
        lines.append("")
    return "\n".join(lines)
