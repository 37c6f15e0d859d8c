import os
import re
import subprocess
from pathlib import Path

import numpy as np


def subcircuit(text, name):
    found = re.search(r"(?ims)^\.subckt\s+%s\s.*?^\.ends\b[^\n]*" % name, text)
    if not found:
        raise SystemExit("no subcircuit %s in the netlist" % name)
    return found[0]


def ngspice(folder, name, text, names):
    """Write NAME.sp in folder, run it in batch mode and return the printed values of names, in order."""
    folder = Path(folder)
    deck = folder / (name + ".sp")
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / (name + ".log")).write_text(log)
    values = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", run.stdout, re.MULTILINE))

    # "error" only at the start of a line, since the netlist echo holds net names
    if run.returncode != 0 or not set(names) <= set(values) or re.search(r"^\s*error", log, re.I | re.M):
        raise SystemExit("ngspice failed on %s.sp, see %s.log" % (name, name))
    return [float(values[key]) for key in names]


def read_table(path, columns):
    """A wrdata table with its header row. Breakpoints repeat time points to
    wrdata's digits, so the last row of each repeated time is kept."""
    with open(path) as handle:
        names = handle.readline().split()
    if not names or not set(columns) <= set(names):
        raise SystemExit("%s: columns %s, %s needed" % (path, " ".join(names), " ".join(columns)))
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(names) or table.shape[0] < 3 or not np.isfinite(table).all():
        raise SystemExit("%s: unreadable table" % path)
    keep = np.append(np.diff(table[:, 0]) > 0, True)
    if np.any(np.diff(table[keep, 0]) <= 0):
        raise SystemExit("%s: %s runs backwards" % (path, names[0]))
    return {name: table[keep, names.index(name)] for name in names}


def macro_deck(folder, deck, header, netlist):
    """A whole-macro deck as a command bench runs it: the corner's header and
    cells, the deck's parents inlined, and the logic's compiled design linked
    into the run folder, because ngspice lowers the case of a path in sim_args."""
    folder = Path(folder)
    root = Path(__file__).resolve().parent.parent
    logic = folder / "sd_ctrl.vvp"
    logic.unlink(missing_ok=True)
    logic.symlink_to(root / "build/rtl/sd_ctrl.vvp")

    # A file whose subcircuits the cells already hold is left out, as signoff
    # leaves out a deck's own copy of a cell.
    cells = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    title, body = Path(deck).read_text().split("\n", 1)
    parents = []
    for included in re.findall(r"(?m)^\.include \$ROOT/(\S+)$", body):
        text = (root / included).read_text()
        if not {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)} <= cells:
            parents.append(text.replace('sim_args=["$ROOT/build/rtl/sd_ctrl.vvp"]', 'sim_args=["./sd_ctrl.vvp"]'))
    body = re.sub(r"(?m)^\.include \$ROOT/\S+\n", "", body).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    if "$ROOT" in body or not any("./sd_ctrl.vvp" in text for text in parents):
        raise SystemExit("%s or blocks/sd_ctrl.spice no longer has the form this script expects" % deck)
    return "\n".join([title, header, ".include %s" % Path(netlist).resolve(), *parents, body])
