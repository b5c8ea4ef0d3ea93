import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("vtc", "trim_bank", "time_comparator", "slice", "threshold_caps",
         "clock_divider", "clock_tree", "leaf_dummy", "output_mux")
EXTRACTED = ROOT / "build" / "extracted" / "slice.spice"  # signoff extract signoff/slice.toml slice (make extracted)
TOP = ROOT / "cells" / "adc.spice"  # included by the whole-ADC decks, as signoff lists leaf cells only
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
NOMINAL_FCLK = 800e6  # Hz, main clock
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str
    fclk: float = NOMINAL_FCLK
    seed: int | None = None

    @property
    def half(self):
        return 0.5 * self.vdd


CORNERS = {
    "tt": Corner("tt", "tt", 1.2, 27, "typ"),
    "ss_cold": Corner("ss_cold", "ss", 1.14, -40, "wcs"),
    "ff_hot": Corner("ff_hot", "ff", 1.26, 85, "bcs"),
}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under {root}")
    return kit


def own_header(corner):
    """Model lines for runs outside signoff (make targets); signoff writes its own."""
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    res = {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}[corner.cap]
    return "\n".join([
        f"* {corner.name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
        f".param fclk={corner.fclk}",
    ]) + "\n"


def own_netlist(folder, slice_netlist=None):
    """The cells' schematics in one file; with slice_netlist (the extracted slice, `signoff extract`)
    that netlist stands in for the slice, and its blocks' schematics stay for the model's block runs."""
    text = "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in CELLS
                   if (ROOT / "cells" / f"{name}.spice").exists() and not (slice_netlist and name == "slice"))
    if slice_netlist:
        if not Path(slice_netlist).is_file():
            raise RuntimeError(f"extracted slice {slice_netlist} is missing (make extracted)")
        text = Path(slice_netlist).read_text() + text
    path = Path(folder) / "cells.spice"
    path.write_text(text)
    return path


@dataclass
class Setup:
    corner: Corner
    header: str  # text of the model lines
    netlist: Path
    folder: Path
    under_signoff: bool


def setup(default_corner="tt", folder=None, corner=None, slice_netlist=None):
    """Corner, models and cells from signoff's environment, or the project's own for make targets.

    A corner named here wins over CORNER and over signoff's environment (tests that pick their corner).
    Outside signoff, slice_netlist names the extracted slice to simulate in place of its schematic.
    """
    if corner is None and os.environ.get("SIGNOFF_HEADER"):
        name = os.environ["SIGNOFF_CORNER"]
        process = os.environ["SIGNOFF_PROCESS"]
        cap = os.environ.get("SIGNOFF_CAP") or "typ"
        seed = os.environ.get("SIGNOFF_SEED") or None
        fclk = float(os.environ.get("SIGNOFF_FCLK") or NOMINAL_FCLK)
        corner = Corner(name, process, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                        cap, fclk, int(seed) if seed else None)
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        if not netlist.is_file():
            raise RuntimeError(f"cell netlist {netlist} is missing")
        run_folder = Path(os.environ["SIGNOFF_DIR"])
        return Setup(corner, header, netlist, run_folder, True)

    name = corner or os.environ.get("CORNER", default_corner)
    if name not in CORNERS:
        raise RuntimeError(f"unknown corner {name}; known: {', '.join(CORNERS)}")
    corner = CORNERS[name]
    run_folder = Path(folder or f"/tmp/flashadc_{name}")
    run_folder.mkdir(parents=True, exist_ok=True)
    return Setup(corner, own_header(corner), own_netlist(run_folder, slice_netlist), run_folder, False)


# NODES INSIDE A SLICE
def slice_is_flat(netlist):
    """True for an extracted slice: a flat subcircuit whose inner nets carry their path joined by '_'."""
    inside, instances = False, []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "slice"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX" and words[-1] in ("vtc", "time_comparator"):
            instances.append(words[0])
    return not instances


def flat_net(path):
    """Name of a schematic net in the extracted slice: xcomp_rise/req_p becomes xcomp_rise_req_p."""
    return "_".join(path)


def inner_node(instance, path, flat):
    """Probe name of a net inside a slice instance: xs1.xcomp_rise.req_p, or xs1.xcomp_rise_req_p when flat."""
    return f"{instance}." + (flat_net(path) if flat else ".".join(path))


# RUNS
def write_spiceinit(folder):
    """Runs in one folder start in parallel, so the file is replaced whole, never rewritten in place."""
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    text = "\n".join(lines) + "\n"
    path = Path(folder) / ".spiceinit"
    if path.is_file() and path.read_text() == text:
        return
    temporary = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(text)
    os.replace(temporary, path)


class SimulationError(RuntimeError):
    pass


FAILURES = re.compile(r"(?i)(^error|\berror:|timestep too small|singular matrix|simulation interrupted|"
                      r"aborted|could not find|unknown subckt|measure .* failed|no such vector)")


def run(setup, name, body, expect=()):
    """Run one deck in the run folder and return its printed values; a failed run or a missing value raises."""
    folder = setup.folder
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name}\n{setup.header}\n.include {setup.netlist}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if FAILURES.search(line.strip()):
            raise SimulationError(f"{deck}: {line.strip()} (see {log})")
    return values(result.stdout, expect, log)


def values(text, expect, where="output"):
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in expect if name.lower() not in found]
    if missing:
        raise SimulationError(f"{where}: no value for {', '.join(missing)}")
    return found


def read_table(path, columns):
    """Read a wrdata file; ngspice repeats the time column before every vector."""
    import numpy as np
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"waveform file {path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], data[:, 1::2]
