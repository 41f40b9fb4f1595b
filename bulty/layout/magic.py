"""Magic extraction of one cell's layout, read in place from the kit's Magic view.

``extract(kit, cell, workdir)`` runs Magic in batch (about 0.5 s) in ``workdir``
and returns the transistors of the ``.ext`` file: model, terminal nets,
W, L and position, with an LVS-style SPICE netlist written beside it.
"""
from __future__ import annotations

import re
import shlex
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path
from string import Template

from bulty.errors import BultyError

TCL = Path(__file__).with_name("extract.tcl")


class ExtractionError(BultyError):
    """Magic failed, or its .ext file is not what bulty reads."""


@dataclass(frozen=True)
class LayoutDevice:
    index: int           # order in the .ext file
    model: str
    gate: str
    source: str          # first diffusion terminal
    drain: str           # second diffusion terminal
    bulk: str
    w_um: float
    l_um: float
    x_um: float          # lower-left corner of the channel
    y_um: float

    @property
    def kind(self) -> str:
        return "p" if "pfet" in self.model else "n"

    @property
    def gate_x_um(self) -> float:
        """x of the gate's centre line (sky130 hd gates are vertical poly)."""
        return round(self.x_um + self.l_um / 2, 4)


@dataclass(frozen=True)
class Extraction:
    cell: str
    ext: Path
    spice: Path
    devices: list[LayoutDevice]
    seconds: float


def run_script(kit, cell: str, workdir: Path, tcl: Path, outputs: list[str], log: str) -> list[Path]:
    """Run the Magic batch script ``tcl`` (a string.Template of $mag, $workdir, $cell) on
    ``cell``'s layout in ``workdir``; the ``outputs`` it must write, as paths."""
    mag = kit.mag(cell)                       # MissingCell names an unknown cell
    if shutil.which("magic") is None:
        raise ExtractionError(f"{cell}: magic is not on PATH: cannot run {tcl.name} on the layout")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    paths = [workdir / o for o in outputs]
    for stale in paths:
        stale.unlink(missing_ok=True)
    script = workdir / tcl.name
    script.write_text(Template(tcl.read_text()).substitute(mag=mag, workdir=workdir, cell=cell))
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script)]
    try:
        proc = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, errors="replace",
                              stdin=subprocess.DEVNULL)
    except OSError as e:
        raise ExtractionError(f"{cell}: magic cannot be run ({e.strerror or e}): cannot run {tcl.name} "
                              f"on the layout") from None
    (workdir / log).write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not all(p.exists() for p in paths):
        raise ExtractionError(f"{cell}: Magic ({tcl.name}) failed (exit {proc.returncode}); "
                              f"magic said:\n" + "\n".join((proc.stdout + proc.stderr).splitlines()[-8:]))
    return paths


def run_magic(kit, cell: str, workdir: Path) -> tuple[Path, Path]:
    """Extract ``cell`` into ``workdir``; (ext file, spice file)."""
    ext, spice = run_script(kit, cell, workdir, TCL, [f"{cell}.ext", f"{cell}.spice"], "magic.log")
    return ext, spice


def parse_ext(path: Path) -> list[LayoutDevice]:
    """The transistors (``device msubckt|mosfet ...`` lines) of a flat cell's .ext file."""
    um_per_unit = None
    devs: list[LayoutDevice] = []
    for lineno, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("scale "):
            # scale rscale cscale lscale: lscale is in 1e-8 um per internal unit
            # (magic 8.3 with magscale 1 2: 500000 -> 0.005 um)
            um_per_unit = float(line.split()[3]) * 1e-8
        elif line.startswith("use "):
            raise ExtractionError(f"{path}:{lineno}: cell has subcells; bulty reads flat cells only")
        elif line.startswith("device "):
            if um_per_unit is None:
                raise ExtractionError(f"{path}:{lineno}: device before the scale line")
            words = shlex.split(line)
            quoted = re.findall(r'"([^"]*)"', line)
            if words[1] not in ("msubckt", "mosfet", "fet"):
                continue
            model = words[2]
            xl, yb = int(words[3]), int(words[4])
            params = {}
            for w in words[7:]:
                if w == quoted[0]:
                    break
                if "=" in w:
                    k, v = w.split("=", 1)
                    params[k] = v
            # substrate, then (node, length, attrs) for gate, source, drain
            if len(quoted) < 4 or "w" not in params or "l" not in params:
                raise ExtractionError(f"{path}:{lineno}: cannot read device line: {line}")
            bulk, gate, src, drn = quoted[:4]
            devs.append(LayoutDevice(
                index=len(devs), model=model, gate=gate, source=src, drain=drn, bulk=bulk,
                w_um=round(int(params["w"]) * um_per_unit, 6),
                l_um=round(int(params["l"]) * um_per_unit, 6),
                x_um=round(xl * um_per_unit, 6), y_um=round(yb * um_per_unit, 6)))
    return devs


def extract(kit, cell: str, workdir: Path) -> Extraction:
    t0 = time.perf_counter()
    ext, spice = run_magic(kit, cell, workdir)
    devs = parse_ext(ext)
    return Extraction(cell, ext, spice, devs, time.perf_counter() - t0)
