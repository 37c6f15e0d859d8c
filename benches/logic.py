import os
import re
import subprocess
from pathlib import Path

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parent.parent)
FOLDER = Path(os.environ.get("SIGNOFF_DIR") or ".")
DESIGN = ROOT / "rtl" / "sd_ctrl.sv"
MINUTES = 2

# TESTBENCHES
# Each prints exactly one figure line, under its own name.
TESTBENCHES = [("sd_ctrl_tb", "failures"), ("sd_ctrl_reset_tb", "unknown_outputs")]


def run(name, command):
    try:
        done = subprocess.run(command, cwd=FOLDER, capture_output=True, text=True, timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        raise SystemExit("%s: %s did not end within %d minutes" % (name, command[0], MINUTES))
    except OSError as error:
        raise SystemExit("%s: %s" % (name, error))
    # Echoed lines carry the testbench's name, so that none of them reads as a figure.
    for line in (done.stdout + done.stderr).splitlines():
        print("%s: %s" % (name, line))
    if done.returncode != 0:
        raise SystemExit("%s: %s ended with code %d" % (name, command[0], done.returncode))
    return done.stdout


def figure(name, output, key):
    if not re.search(r"(?m)^.*: \$finish called at ", output):
        raise SystemExit("%s: the simulation ended without $finish" % name)
    found = re.findall(r"(?m)^%s = (.*)$" % key, output)
    if len(found) != 1 or not re.fullmatch(r"\d+", found[0].strip()):
        raise SystemExit("%s: expected one line '%s = N', found %r" % (name, key, found))
    return int(found[0])


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    figures = {}
    for name, key in TESTBENCHES:
        compiled = (FOLDER / (name + ".vvp")).resolve()
        run(name, ["iverilog", "-g2012", "-Wall", "-o", str(compiled), str(DESIGN), str(ROOT / "rtl" / (name + ".sv"))])
        figures[key] = figure(name, run(name, ["vvp", "-n", str(compiled)]), key)

    for key, value in figures.items():
        print("%s = %d" % (key, value))


if __name__ == "__main__":
    main()
