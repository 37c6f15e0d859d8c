import re
from pathlib import Path

import simulation

ROOT = Path(__file__).resolve().parent.parent

# ota1 at tt, code 6, 27 C and 1.2 V, from `signoff sim ... ota1_loop --corner tt`.
# It must be measured again whenever ota1, its bench estimate or the bias changes.
TYPICAL_UGF_MHZ = 273.68
TRIM_SUPPLY = 1.2
NOMINAL_CODE = 6
PERIOD = 31.25e-9

# READING WINDOWS
# The bias settles in about 0.3 us from the ramp. For the capacitance, CLK runs
# 16 clocks from 60 ns, read over the last ten, and is then stopped low.
GM_WINDOWS = {"normal": (0.5e-6, 0.7e-6), "swapped": (1.1e-6, 1.3e-6)}
CLOCK_START = 60e-9
CLOCKS = 16
CAPACITANCE_WINDOWS = {"running": (CLOCK_START + 6 * PERIOD, CLOCK_START + 16 * PERIOD),
                       "stopped": (0.62e-6, 0.72e-6)}

# Steps of 0.1 ns resolve the charging pulses at ATEST. With CLK stopped the
# readings are DC, but at 10 ns the supply ramp lost its time step at code 8
# after the noise repair; 5 ns reads the same currents as 2 ns.
GM_STEP = 5e-9
CAPACITANCE_STEP = 0.1e-9

# DRAWN REPLICA PLATE
# The search deck holds the replica's schematic, which lacks the wiring that
# extraction finds on the capacitance replica's plate (about 90 fF against
# 1.6 pF). That wiring is summed from the drawn core's extraction and added to
# a copy of the replica, so the search reads what the tester reads at ATEST.
PLATE_NET = "xreplica_plate"
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def plate_capacitance(extracted_text):
    total = 0.0
    for line in simulation.subcircuit(extracted_text, "int1_core").splitlines():
        fields = line.split()
        if not fields or fields[0][0].upper() != "C" or PLATE_NET not in fields[1:3]:
            continue
        value = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)f?", fields[3].lower())
        if not value:
            raise SystemExit("unreadable capacitor in the extracted core: %s" % line)
        total += float(value[1]) * SCALE.get(value[2], 1.0)
    if total <= 0:
        raise SystemExit("the extracted core has no capacitor on %s" % PLATE_NET)
    return total


def drawn_replica(netlist_text, extracted_text):
    plate = plate_capacitance(extracted_text)
    replica = simulation.subcircuit(netlist_text, "trim_replica")
    replica = re.sub(r"(?i)^\.subckt\s+trim_replica", ".subckt trim_replica_drawn", replica)
    body, ends = replica.rsplit("\n", 1)
    return plate, "\n".join([body, "Cplate_wiring plate vss %.4e" % plate, ends.replace("trim_replica", "trim_replica_drawn")])


class Decks:
    """Decks of one corner and sample, written and run in one folder."""

    def __init__(self, folder, header, netlist, extracted=None):
        self.folder = Path(folder)
        self.header = header
        self.netlist = Path(netlist).resolve()
        self.plate, self.replica = drawn_replica(self.netlist.read_text(), Path(extracted or netlist).read_text())

    def run(self, name, text, names):
        return simulation.ngspice(self.folder, name, text, names)

    def read_gm(self, code):
        text = search_deck(self.header, self.netlist, self.replica, code, GM_WINDOWS, GM_STEP, GM_WINDOWS["normal"][1], 1.0, 1.0, 0)
        return self.run("gm_k%d" % code, text, ["i_normal", "i_swapped"])

    def read_capacitance(self):
        text = search_deck(self.header, self.netlist, self.replica, NOMINAL_CODE, CAPACITANCE_WINDOWS, CAPACITANCE_STEP,
                           55e-9, 56e-9, CLOCK_START, CLOCKS)
        return self.run("capacitance", text, ["i_stopped", "i_running"])

    def ugf(self, code, supply):
        """ota1's unity-gain frequency in MHz and its output common mode."""
        return self.run("ugf_k%d_%gv" % (code, supply), ugf_deck(self.header, self.netlist, code, supply),
                        ["ugf_mhz", "vocm"])


# SEARCH DECK: BIAS, REPLICA AND CLOCK GENERATOR
search_circuit = (ROOT / "benches/trim_search.inc").read_text()


def search_deck(header, netlist, replica, code, windows, step, swap_at, equal_from, clock_start, clocks):
    lines = ["galley-sigma trim replica at ATEST, code %d" % code, header, ".include %s" % netlist, replica,
             ".param supply=%g code=%d" % (TRIM_SUPPLY, code),
             ".param tswap=%g tequal=%g tclock=%g clocks=%d" % (swap_at, equal_from, clock_start, clocks),
             search_circuit,
             ".option method=gear reltol=1e-4",
             ".control",
             "set num_threads=1",
             "save i(vatest)",
             "tran %g %g uic" % (step, max(end for _, end in windows.values()))]
    for name, (start, end) in windows.items():
        lines += ["meas tran {0}_avg avg i(vatest) from={1:g} to={2:g}".format(name, start, end),
                  "let i_{0} = -{0}_avg".format(name),
                  'echo "i_{0} = $&i_{0}"'.format(name)]
    return "\n".join(lines + [".endc", ".end", ""])


# OTA1'S OWN UNITY-GAIN FREQUENCY
title, body = (ROOT / "benches/ota1_loop.sp").read_text().split("\n", 1)

# The deck's shared loop harness is inlined here, as signoff inlines it for a deck.
harness = ".include $ROOT/benches/ota_loop.inc"
if body.count(harness) != 1:
    raise SystemExit("benches/ota1_loop.sp no longer includes the loop harness this script expects")
body = body.replace(harness, (ROOT / "benches/ota_loop.inc").read_text())


def ugf_deck(header, netlist, code, supply):
    text = body.replace(".param trim_code=6", ".param trim_code=%d" % code)
    text = text.replace("{vdd", "{supply")
    # Only the unity-gain frequency is needed; the loop runs after it are cut off.
    if text.count("trim_code=%d" % code) != 1 or "{supply" not in text or "set voltage_plot" not in text:
        raise SystemExit("the loop harness no longer has the trim code, supply or cut point this script uses")
    text = text[:text.index("set voltage_plot")] + ".endc\n.end\n"
    return "\n".join([title, header, ".include %s" % netlist, ".param supply=%g" % supply, text])
