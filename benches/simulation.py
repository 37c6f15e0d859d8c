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
