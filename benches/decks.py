import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UPPER_LEVELS = ("doubler_core", "quad_doubler")
KIT_PREFIX = "sky130_fd_pr__"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class SimulationError(Exception):
    pass


# NETLIST HIERARCHY

def _statements(text):
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def defined_cells(text):
    return {line.split()[1].lower() for line in _statements(text)
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def instanced_cells(text):
    names = set()
    control = False
    for line in _statements(text):
        lower = line.lower()
        if lower.startswith(".control"):
            control = True
        elif lower.startswith(".endc"):
            control = False
        elif not control and lower.startswith("x"):
            words = [word for word in line.split()[1:] if "=" not in word]
            if not words:
                raise SimulationError(f"instance without a cell: {line}")
            names.add(words[-1].lower())
    return names


def cell_files(netlist_text, body, levels, source):
    # Walk down from the bench's instances. A cell the signoff netlist defines is taken from
    # there with everything below it, so its schematic must not be included beside it. Only
    # the upper levels may come from cells/, so that a leaf left out of the bench's cell list
    # fails here rather than running on its schematic.
    held = defined_cells(netlist_text)
    own = defined_cells(body)
    files = {}
    wanted = instanced_cells(body)
    while wanted:
        name = wanted.pop()
        if name in levels and name in held:
            raise SimulationError(f"the signoff netlist defines {name}, which this bench replaces")
        if name in held or name in own or name in files or name.startswith(KIT_PREFIX):
            continue
        if name not in UPPER_LEVELS and name not in levels:
            raise SimulationError(f"cell {name} is not in the signoff netlist")
        path = Path(levels.get(name, source / "cells" / f"{name}.spice"))
        if not path.is_file():
            raise SimulationError(f"cell {name} has no netlist at {path}")
        files[name] = path
        wanted |= instanced_cells(path.read_text())
    return files


# DECKS

def freeze(folder, templates):
    # Copy the templates and the upper levels once, so that every deck of a long search sees the
    # circuit of the netlist that signoff wrote at its start, even while cells/ is being edited.
    frozen = Path(folder).resolve() / "frozen"
    (frozen / "cells").mkdir(parents=True, exist_ok=True)
    for template in templates:
        copy = frozen / Path(template).resolve().relative_to(ROOT)
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(template, copy)
    for name in UPPER_LEVELS:
        if (ROOT / "cells" / f"{name}.spice").is_file():
            shutil.copyfile(ROOT / "cells" / f"{name}.spice", frozen / "cells" / f"{name}.spice")
    return frozen


def deck_text(template, title, params, header, netlist, levels=None, source=ROOT):
    # The bench's own .lib and cells/ includes give way to signoff's header and netlist, and the
    # parameters go last, where they win over the template's defaults.
    levels = {name.lower(): path for name, path in (levels or {}).items()}
    text = (source / Path(template).resolve().relative_to(ROOT)).read_text()
    lines = []
    for line in text.splitlines()[1:]:
        lower = line.lower()
        if lower.startswith(".lib") or re.match(r"\.include\s+cells/", lower):
            continue
        if re.match(r"\.end\s*$", lower):
            continue
        lines.append(line)

    files = cell_files(Path(netlist).read_text(), "\n".join(lines), levels, source)
    order = [name.lower() for name in re.findall(r"(?im)^\.include\s+cells/(\w+)\.spice", text)]
    names = sorted(files, key=lambda name: (order.index(name) if name in order else len(order), name))
    includes = "".join(f'.include "{files[name]}"\n' for name in names)
    values = {"vdd": os.environ["SIGNOFF_VDD"], **params}
    settings = " ".join(f"{name}={value:g}" if isinstance(value, (int, float)) else f"{name}={value}"
                        for name, value in values.items())
    return (f"* {title}\n"
            f'.include "{header}"\n'
            f'.include "{netlist}"\n'
            f"{includes}"
            + "\n".join(lines) + "\n"
            f".param {settings}\n"
            ".end\n")


def spice_init():
    # A .spiceinit in the run folder hides signoff's own (ngbehavior=hsa and the rest), so the
    # command benches copy it and run their decks exactly as signoff runs a deck.
    lines = ["set num_threads=1"]
    shared = os.environ.get("SPICE_USERINIT_DIR")
    if shared:
        path = Path(shared) / ".spiceinit"
        if not path.is_file():
            raise SimulationError(f"SPICE_USERINIT_DIR holds no .spiceinit: {shared}")
        lines = path.read_text().splitlines() + lines
    return "\n".join(lines) + "\n"


def run_deck(text, run, what):
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(text)
    (run / ".spiceinit").write_text(spice_init())
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    (run / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^error", done.stdout + done.stderr):
        raise SimulationError(f"ngspice failed for {what}, see {run}/run.log")
    return done.stdout


# PRINTED FIGURES

def printed_figures(text, names, what):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{what} printed {match.group(1)} as {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{what} printed no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise SimulationError(f"{what} printed a value that is not finite: {found}")
    return found
