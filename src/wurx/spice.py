import dataclasses
import json
import os
import re
import tomllib
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import measure

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "wurx_slice.limits.toml"
CONFIGURATION = ROOT / "signoff" / "wurx_slice.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def corners(path=LIMITS):
    table = tomllib.loads(Path(path).read_text())
    found = {}
    for entry in table.get("corner", []):
        corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                        entry.get("res", "typ"), entry.get("cap", "typ"))
        check(corner)
        found[corner.name] = corner
    if not found:
        raise SimulationError(f"{path} holds no [[corner]]")
    return found


def corner(name, path=LIMITS):
    known = corners(path)
    if name not in known:
        raise SimulationError(f"there is no corner {name}; the specification has {', '.join(known)}")
    return known[name]


def check(corner):
    if corner.process not in PROCESSES:
        raise SimulationError(f"corner {corner.name}: process {corner.process} is not one of {', '.join(PROCESSES)}")
    if corner.res not in PASSIVES or corner.cap not in PASSIVES:
        raise SimulationError(f"corner {corner.name}: res and cap are each one of {', '.join(PASSIVES)}")


def kit_library(kit="sky130A"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"no combined model library for kit {kit} under PDK_ROOT")
    return path


def model_lines(corner, mismatch=False, kit="sky130A"):
    """The cards of the corner's section, with the passive corner swapped in where it is not typical."""
    library = kit_library(kit)
    section = corner.process + ("_mm" if mismatch else "")
    found = re.search(rf"(?ms)^\.lib {section}[ \t]*$(.*?)^\.endl", library.read_text())
    if not found:
        raise SimulationError(f"{library.name} has no section {section}")
    lines = []
    for line in found[1].splitlines():
        words = line.split()
        if not words or not line.startswith("."):
            continue
        if words[0] == ".include":
            line = f".include {library.parent / words[1].strip(chr(34) + chr(39))}"
        if corner.res != "typ":
            line = line.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
            line = line.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
        lines.append(line)
    return lines


def options(path=CONFIGURATION):
    """The ngspice options of the sign-off configuration, so both tools simulate alike."""
    found = tomllib.loads(Path(path).read_text()).get("spice", {}).get("options")
    if not found:
        raise SimulationError(f"{path} gives no [spice] options")
    return found


def header(corner, seed=None, kit="sky130A"):
    lines = model_lines(corner, seed is not None, kit)
    lines += [f".option seed={seed or 1} {options()}", f".temp {corner.temp:g}"]
    return "\n".join(lines) + "\n"


def deck_body(path):
    """The deck less its title and .end."""
    if not Path(path).is_file():
        raise SimulationError(f"there is no deck {path}")
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path} is empty")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return lines[0], "\n".join(body)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def netlist_source(path):
    """{path, source}, the source being schematic, or extracted with C or with RC by Magic."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"there is no netlist {path}")
    lines = path.read_text(errors="replace").splitlines()
    source = "schematic"
    if any(re.search(r"extracted by magic|created from \S+\.ext", line, re.I) for line in lines[:5]):
        letters = {line[:1].upper() for line in lines}
        source = "extracted with RC" if "R" in letters else "extracted with C" if "C" in letters else "extracted"
    return {"path": shown(path), "source": source}


def write_conditions(folder, conditions):
    """conditions.json in a run folder, so a figure quoted elsewhere can name the run that made it."""
    path = Path(folder) / "conditions.json"
    path.write_text(json.dumps(conditions, indent=1, default=str) + "\n")
    return path


def read_conditions(folder):
    path = Path(folder) / "conditions.json"
    try:
        conditions = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path} cannot be read: {error}") from None
    if not isinstance(conditions, dict):
        raise SimulationError(f"{path} holds no table of conditions")
    return conditions


def run_folder(folder):
    """A folder for one ngspice run. ngspice reads .spiceinit from its working folder, which keeps the run
    to one thread."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return folder


def write_deck(deck, corner, folder, cells=(), params=None, seed=None):
    """The bench deck as run at a corner, folder/run.sp, with its conditions."""
    folder = run_folder(folder)
    title, body = deck_body(deck)
    values = {"vdd": corner.vdd} | dict(params or {})
    write_conditions(folder, {"deck": shown(deck), "corner": dataclasses.asdict(corner), "seed": seed,
                              "params": values, "netlists": [netlist_source(cell) for cell in cells],
                              "options": options()})
    text = [title, header(corner, seed)]
    text += [f'.include "{Path(cell).resolve()}"' for cell in cells]
    text += [body, *(f".param {name}={value}" for name, value in values.items()), ".end", ""]
    netlist = folder / "run.sp"
    netlist.write_text("\n".join(text))
    return netlist


def run_deck(deck, corner, folder, cells=(), params=None, seed=None, timeout=600):
    """Run a bench deck at a corner in its own folder and return the figures it printed."""
    netlist = write_deck(deck, corner, folder, cells, params, seed)
    folder = netlist.parent
    code = NGspiceSimulator.run(netlist, timeout=timeout, cwd=folder, exe_log=True)
    log = netlist.with_suffix(".log")
    if not log.is_file():
        raise SimulationError(f"ngspice wrote no log in {folder}")
    text = log.read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"ngspice exited with {code}; see {log}")
    return measure.figures(text, source=str(log))
