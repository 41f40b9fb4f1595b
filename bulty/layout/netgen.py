"""Netgen LVS of the Magic-extracted cell against the kit's shipped netlist (read in place)."""
from __future__ import annotations

import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from bulty.errors import BultyError


class LvsError(BultyError):
    """Netgen did not run, or wrote no result bulty can read."""


@dataclass(frozen=True)
class LvsResult:
    cell: str
    match: bool               # topology matches uniquely and no property errors
    topology_match: bool      # "Circuits match uniquely."
    property_errors: bool     # "Property errors were found."
    result_line: str          # netgen's "Final result: ..." line
    summary: str              # netgen's last subcircuit summary for the cell
    report: Path              # netgen's full comparison output
    seconds: float


def parse_output(text: str, cell: str, report: Path, seconds: float = 0.0) -> LvsResult:
    final = [ln.strip() for ln in text.splitlines() if ln.strip().startswith("Final result:")]
    if not final:
        raise LvsError(f"{cell}: no 'Final result' line in netgen output {report}")
    result_line = final[-1]
    topo = "Circuits match uniquely." in result_line
    props = "Property errors were found." in text
    # the summary table of the top cell: the last "Subcircuit summary:" block
    summary = ""
    i = text.rfind("Subcircuit summary:")
    if i >= 0:
        j = text.find("\n\n", i)
        summary = text[i:j if j >= 0 else None].rstrip()
    return LvsResult(cell, topo and not props, topo, props, result_line, summary, report, seconds)


def run_lvs(kit, cell: str, layout_spice: Path, workdir: Path) -> LvsResult:
    if shutil.which("netgen") is None:
        raise LvsError(f"{cell}: netgen is not on PATH: cannot run LVS")
    workdir = Path(workdir).resolve()
    out = workdir / f"{cell}.lvs.txt"
    out.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs",
           f"{Path(layout_spice).resolve()} {cell}",
           f"{kit.spice_file} {cell}",
           str(kit.netgen_setup), str(out)]
    t0 = time.perf_counter()
    try:
        proc = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, errors="replace",
                              stdin=subprocess.DEVNULL)
    except OSError as e:
        raise LvsError(f"{cell}: netgen cannot be run ({e.strerror or e}): cannot run LVS") from None
    seconds = time.perf_counter() - t0
    (workdir / "netgen.log").write_text(proc.stdout + proc.stderr)
    if not out.exists():
        raise LvsError(f"{cell}: netgen wrote no output (exit {proc.returncode}); see {workdir / 'netgen.log'}")
    return parse_output(out.read_text(), cell, out, seconds)
