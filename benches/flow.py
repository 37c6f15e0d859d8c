#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]

# The kit's extraction rules are nominal only. Capacitance is scaled by the
# spread of its other rule sets, 12% up at slow and down at fast, as signoff
# does for a block.
CAPACITANCE = {"slow": 1.12, "fast": 0.88}


class FlowError(Exception):
    pass


def run(command, log, cwd, env):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{' '.join(map(str, command))} exited {done.returncode}; see {log}\n" + "\n".join(tail))
    return log.read_text(errors="replace")


def existing(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def flow_variable(make, name, work, env):
    log = work / f"print-{name}.log"
    text = run([*make, f"print-{name}"], log, work, env)
    found = re.search(rf"^{name}: (.+)$", text, re.M)
    if not found or not found[1].split():
        raise FlowError(f"the flow gives no {name}; see {log}")
    return [existing(Path(path)) for path in found[1].split()]


def scaled_spef(source, corner, folder):
    text = existing(source).read_text()
    if "*C_UNIT 1 PF" not in text or "*D_NET" not in text:
        raise FlowError(f"{source} holds no routed net in pF")
    path = folder / f"{corner}.spef"
    path.write_text(text.replace("*C_UNIT 1 PF", f"*C_UNIT {CAPACITANCE[corner]} PF", 1))
    return path


def slack(corner, libs, odb, spef, folder, env):
    log = folder / f"{corner}.log"
    values = env | {"STA_LIBS": " ".join(map(str, libs)), "STA_ODB": str(odb),
                    "STA_SPEF": str(spef), "STA_SDC": str(FLOW / "constraint.sdc")}
    text = run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "sta.tcl")], log, folder, values)
    figures = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst_slack_{side} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"no worst {side} slack in {log}")
        try:
            figures[side] = float(found[0])
        except ValueError:
            raise FlowError(f"worst {side} slack '{found[0]}' in {log} is no number") from None
        if not math.isfinite(figures[side]):
            raise FlowError(f"worst {side} slack in {log} is {found[0]}: no path is constrained")
    return min(figures.values())


def route_violations(reports, logs):
    drc = existing(reports / "5_route_drc.rpt").read_text()
    count = len(re.findall(r"^\s*violation type:", drc, re.M))
    if count == 0 and drc.strip():
        raise FlowError(f"{reports / '5_route_drc.rpt'} holds text but no violation could be read")

    # The antenna report lists nets in free text, so the count is taken from
    # the summary that check_antennas logs as it writes the report.
    existing(reports / "drt_antennas.log")
    route_log = existing(logs / "5_2_route.log").read_text(errors="replace")
    found = re.findall(r"Found (\d+) net violations", route_log)
    if not found:
        raise FlowError(f"no antenna summary in {logs / '5_2_route.log'}")
    return count + int(found[-1])


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow_helper/run").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    work = run_dir / "orfs"
    timing = run_dir / "timing"
    for folder in (work, timing):
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)

    # Yosys's abc can hang with a long TMPDIR where TERM is unset, as under
    # signoff, so it gets a short one of its own.
    scratch = Path(tempfile.mkdtemp(prefix="sdflow", dir="/tmp"))
    env = os.environ | {"FLOW_HOME": str(flow_home), "TMPDIR": str(scratch)}
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", "FLOW_VARIANT=base"]
    try:
        for step in STEPS:
            run([*make, step], work / f"make_{step}.log", work, env)

        design = "ihp-sg13g2/sd_ctrl/base"
        results, reports, logs = work / "results" / design, work / "reports" / design, work / "logs" / design
        odb = existing(results / "6_final.odb")
        existing(results / "6_final.gds")

        figures = {}
        for corner in CORNERS:
            libs = flow_variable(make, f"{corner.upper()}_LIB_FILES", work, env)
            spef = scaled_spef(results / "6_final.spef", corner, timing)
            figures[f"slack_{corner}_ns"] = slack(corner, libs, odb, spef, timing, env)
        violations = route_violations(reports, logs)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
