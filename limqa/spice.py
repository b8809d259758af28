"""Running ngspice for the command benches, under signoff or on its own."""

import copy
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from limqa import kit

ROOT = kit.ROOT
LEAF_CELLS = ["limqa_bias", "limqa_gain", "limqa_negm", "limqa_capbank", "limqa_buffer", "limqa_detector"]
DRAWN_CELLS = ["limqa_negm", "limqa_capbank"]
EXTRACTED = ROOT / "build" / "extracted"

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
FAILURE = re.compile(r"^\s*(error|fatal)\b\s*(on line|[:(])|simulation\(s\) aborted|doAnalyses:|"
                     r"timestep too small|can not be reused|mismatched XSPICE", re.IGNORECASE)
# a meas result may carry "from= to=" or "at=" after its value
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)(\s+\w+=.*)?$")


class SimError(RuntimeError):
    """ngspice failed, or left out a result the bench needs."""


def cell_file(cell):
    """A leaf cell's netlist outside signoff: its extraction once drawn and extracted.

    The lighter copy comes first, as signoff's benches take it.
    """
    for name in (f"{cell}_reduced.spice", f"{cell}.spice"):
        extracted = EXTRACTED / name
        if cell in DRAWN_CELLS and extracted.exists():
            return extracted
    return ROOT / "cells" / f"{cell}.spice"


def drawn_file(cell):
    """A leaf cell's lighter extraction, refused when missing or older than its sources."""
    extracted = EXTRACTED / f"{cell}_reduced.spice"
    if not extracted.is_file():
        raise SimError(f"{extracted} is missing: run make pex first")
    for source in (ROOT / "cells" / f"{cell}.spice", ROOT / "layout" / f"{cell}.tcl"):
        if source.stat().st_mtime > extracted.stat().st_mtime:
            raise SimError(f"{extracted} is older than {source}: run make pex again")
    return extracted


class Setup:
    """Where the header and the cells come from: signoff's environment, or a corner by name."""

    def __init__(self, corner=None, rundir=None, view=None):
        # view="schematic" or "drawn" names its own corner, also under signoff (a bench with no corners)
        self.signoff = "SIGNOFF_HEADER" in os.environ and view not in ("schematic", "drawn")
        if self.signoff:
            self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.rundir = Path(os.environ["SIGNOFF_DIR"])
            # read in, not included, so header_at can move its supply and temperature
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text().rstrip("\n") + "\n"
            self.cell_files = [Path(os.environ["SIGNOFF_NETLIST"])]
            self.view = "netlist from signoff"
            # a mismatch sample carries its seed, the nominal run none
            self.sample = os.environ.get("SIGNOFF_SEED") or None
        else:
            self.corner = corner or "tt"
            _, self.vdd, self.temp, _ = kit.corner(self.corner)
            self.rundir = Path(rundir or ROOT / "build" / "sim" / self.corner)
            self.header = kit.header(self.corner)
            self.sample = None
            # a bench with no corners asks for the schematic, so a stale extraction never reaches it
            if view == "schematic":
                self.cell_files = [ROOT / "cells" / f"{cell}.spice" for cell in LEAF_CELLS]
            elif view == "drawn":
                self.cell_files = [drawn_file(cell) for cell in LEAF_CELLS]
            else:
                self.cell_files = [cell_file(cell) for cell in LEAF_CELLS]
            drawn = [path.stem.removesuffix("_reduced") for path in self.cell_files if path.parent == EXTRACTED]
            self.view = (f"{' and '.join(drawn)} extracted, the rest schematic" if drawn
                         else "schematic core")
        self.cells = "".join(f".include {path}\n" for path in self.cell_files)
        self.draw = None
        self.draw_runs = 0
        self.rundir.mkdir(parents=True, exist_ok=True)
        (self.rundir / ".spiceinit").write_text(SPICEINIT)

    def header_at(self, vdd, temp):
        """The corner's header at another supply and temperature, process and passives kept."""
        lines = self.header.splitlines()
        temps = [k for k, line in enumerate(lines) if re.fullmatch(r"\.temp\s+\S+", line.strip())]
        supplies = [k for k, line in enumerate(lines) if re.fullmatch(r"\.param\s+vdd\s*=\s*\S+", line.strip())]
        if len(temps) != 1 or len(supplies) != 1:
            raise SimError("the header must hold exactly one .temp line and one vdd parameter")
        lines[temps[0]] = f".temp {temp:g}"
        lines[supplies[0]] = f".param vdd={vdd:g}"
        return "\n".join(lines) + "\n"

    def moved(self, vdd, temp, rundir):
        """The same corner and cells at another supply and temperature, in a run folder of its own."""
        other = copy.copy(self)
        other.header = self.header_at(vdd, temp)
        other.vdd, other.temp = vdd, temp
        other.rundir = Path(rundir)
        other.draw, other.draw_runs = None, 0
        other.rundir.mkdir(parents=True, exist_ok=True)
        (other.rundir / ".spiceinit").write_text(SPICEINIT)
        return other

    def deck(self, title, body, header=None):
        """A whole deck: title, kit, cells, core and the bench's own lines."""
        body = body.replace("$ROOT", str(ROOT))
        return (f"* {title}\n{header or self.header}{self.cells}"
                f".include {ROOT}/cells/limqa_core.spice\n{body}\n.end\n")

    def run(self, name, title, body, header=None):
        """Run one deck; return the figures it printed. Raises SimError on any failure."""
        path = self.rundir / f"{name}.sp"
        path.write_text(self.deck(title, body, header))
        return self.run_file(path)

    def run_file(self, path):
        name = path.stem
        log = self.rundir / f"{name}.log"
        with open(log, "w") as out:
            # nested includes name $ROOT, which ngspice takes from the environment
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.rundir,
                                    stdout=out, stderr=subprocess.STDOUT,
                                    env=dict(os.environ, ROOT=str(ROOT)))
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise SimError(f"{name}: ngspice exited with {result.returncode}, see {log}")
        for line in text.splitlines():
            if FAILURE.search(line):
                raise SimError(f"{name}: {line.strip()} (see {log})")
        figures = {}
        for line in text.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    pass
        self.check_draw(name, figures)
        return figures

    def check_draw(self, name, figures):
        """Every run of a bench must see the same mismatch draw on the probed devices."""
        draw = {key: value for key, value in figures.items() if key.startswith("probe_")}
        if not draw:
            return
        if self.draw is None:
            self.draw = (name, draw)
        else:
            first, reference = self.draw
            if set(draw) != set(reference):
                raise SimError(f"{name} printed probes {sorted(draw)}, {first} printed {sorted(reference)}")
            for key, value in draw.items():
                if abs(value - reference[key]) > 1e-6 * abs(reference[key]) + 1e-9:
                    raise SimError(f"mismatch draw differs between runs: {key} is {value:.6g} V in {name} "
                                   f"and {reference[key]:.6g} V in {first}")
        self.draw_runs += 1

    def table(self, filename):
        return read_table(self.rundir / filename)


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A vector that appears twice in the header is complex (real then imaginary).
    """
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimError(f"{path.name}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != len(names):
        raise SimError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]} for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise SimError(f"{path.name} holds a non-finite value")
    columns = {names[0]: data[:, 0]}
    k = 1
    while k < len(names):
        if k + 1 < len(names) and names[k + 1] == names[k]:
            columns[names[k]] = data[:, k] + 1j * data[:, k + 1]
            k += 2
        else:
            columns[names[k]] = data[:, k]
            k += 1
    return columns
