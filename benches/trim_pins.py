import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from galley_sigma import trim  # noqa: E402
from simulation import macro_deck, ngspice  # noqa: E402
from trim_decks import NOMINAL_CODE, Decks  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])
header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

# WHOLE MACRO THROUGH ITS PINS
names = ["i_normal", "i_swapped", "i_stopped", "i_running"]
deck = macro_deck(folder, ROOT / "benches/trim_pins.sp", header, netlist)
pins = dict(zip(names, ngspice(folder, "pins", deck, names)))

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
