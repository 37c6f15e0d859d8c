import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from galley_sigma import trim  # noqa: E402
from simulation import ngspice  # noqa: E402
from trim_decks import NOMINAL_CODE, Decks  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])
header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

# WHOLE MACRO THROUGH ITS PINS
title, body = (ROOT / "benches/trim_pins.sp").read_text().split("\n", 1)

# ngspice lowers the case of a path in sim_args, so the logic is linked here.
logic = folder / "sd_ctrl.vvp"
logic.unlink(missing_ok=True)
logic.symlink_to(ROOT / "build/rtl/sd_ctrl.vvp")
parents = ""
for line in body.splitlines():
    included = re.match(r"\.include \$ROOT/(\S+)", line)
    if included:
        parents += (ROOT / included[1]).read_text().replace('sim_args=["$ROOT/build/rtl/sd_ctrl.vvp"]', 'sim_args=["./sd_ctrl.vvp"]')
body = re.sub(r"(?m)^\.include \$ROOT/\S+\n", "", body).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
if "$ROOT" in body or "./sd_ctrl.vvp" not in parents:
    raise SystemExit("benches/trim_pins.sp or blocks/sd_ctrl.spice no longer has the form this script expects")
names = ["i_normal", "i_swapped", "i_stopped", "i_running"]
pins = dict(zip(names, ngspice(folder, "pins", "\n".join([title, header, ".include %s" % netlist, parents, body]), names)))

# SEARCH DECK AT THE SAME CODE
decks = Decks(folder, header, netlist)
search = dict(zip(names, decks.read_gm(NOMINAL_CODE) + decks.read_capacitance()))

# READINGS AND AGREEMENT
for name in names:
    print("%s_pins_ua = %.4f" % (name, pins[name] * 1e6))
    print("%s_search_ua = %.4f" % (name, search[name] * 1e6))
try:
    gm = [trim.replica_gm(readings["i_normal"], readings["i_swapped"]) for readings in (pins, search)]
    capacitance = [trim.replica_capacitance(readings["i_stopped"], readings["i_running"]) for readings in (pins, search)]
except ValueError as error:
    raise SystemExit("trim procedure: %s" % error)
print("gm_pins_ms = %.5f" % (gm[0] * 1e3))
print("gm_search_ms = %.5f" % (gm[1] * 1e3))
print("capacitance_pins_pf = %.5f" % (capacitance[0] * 1e12))
print("capacitance_search_pf = %.5f" % (capacitance[1] * 1e12))
print("gm_difference_pct = %.3f" % trim.error_pct(gm[0], gm[1]))
print("capacitance_difference_pct = %.3f" % trim.error_pct(capacitance[0], capacitance[1]))
