import os
import random
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from simulation import ngspice, read_table, subcircuit  # noqa: E402

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parent.parent)
GATES = ROOT / "build" / "rtl" / "sd_ctrl_gates.spice"
CLOCK_GATE = ROOT / "blocks" / "logic_clock.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

PERIOD = 31.25e-9
RELEASE_CLOCKS = 2  # PD falls on the falling CLK edge that ends clock 2
READY_CLOCKS = 66
SETTLE_CLOCKS = 2  # after READY, before the window
WINDOW_CLOCKS = 32
Q_DELAY = 2e-9  # comparator decision after CLK rises
SEED = 20_611
TRIM_CODE = 6


def bits(count, seed=SEED):
    generator = random.Random(seed)
    return [generator.getrandbits(1) for _ in range(count)]


def pwl(times, levels, vdd, edge=100e-12):
    points = ["0 %g" % (levels[0] * vdd)]
    for time, level, before in zip(times, levels[1:], levels):
        if level != before:
            points.append("%.6e %g %.6e %g" % (time, before * vdd, time + edge, level * vdd))
    return "pwl(" + " ".join(points) + ")"


def deck(header, vdd, pattern):
    release = RELEASE_CLOCKS * PERIOD
    clocks = len(pattern)
    stop = release + clocks * PERIOD
    start = release + (READY_CLOCKS + SETTLE_CLOCKS) * PERIOD

    # q changes shortly after each rising CLK edge, and holds through phase 2
    rising = [release + (k + 0.5) * PERIOD + Q_DELAY for k in range(clocks)]
    q_source = pwl(rising, [0] + pattern, vdd)
    code = [(TRIM_CODE >> bit) & 1 for bit in range(4)]

    return f"""sd_ctrl gate-level netlist alone, supply current with READY high
{header}
.include {KIT_CELLS}
.include {GATES}
{subcircuit(CLOCK_GATE.read_text(), "logic_clock")}

* SUPPLIES
* Vlogic feeds the logic and its clock gate alone. The stand-ins for the
* comparator and the outputs' receivers have their own supply.
Vlogic logic_src 0 {vdd}
Rlogic logic_src vdd_logic 0.5
Vother other_src 0 {vdd}
Rother other_src vdd_other 0.5

* CLOCK AND PD FROM THE PINS
Vclk clk_src 0 pulse(0 {vdd} {PERIOD / 2:g} 100p 100p {PERIOD / 2 - 100e-12:g} {PERIOD:g})
Rclk clk_src clk 50
Vpd pd_src 0 pwl(0 {vdd} {release:g} {vdd} {release + 100e-12:g} 0)
Rpd pd_src pd 50
Vtest test_src 0 0
Rtest test_src test 50
""" + "".join(f"Vtrim{bit} trim{bit}_src 0 {level * vdd:g}\nRtrim{bit} trim{bit}_src trim_in{bit} 50\n" for bit, level in enumerate(code)) + f"""
* COMPARATOR STAND-IN
Vq q_src 0 {q_source}
Xq q q_src vdd_other 0 sg13g2_buf_2

* LOGIC
Xgate clk pd clkl vdd_logic 0 logic_clock
Xdut clkl pd test q trim_in0 trim_in1 trim_in2 trim_in3 dout ready trim0 trim1 trim2 trim3 vdd_logic 0 sd_ctrl

* RECEIVERS
Xload_dout dout_load dout vdd_other 0 sg13g2_buf_1
Xload_ready ready_load ready vdd_other 0 sg13g2_buf_1

.options method=gear
* A 2 ns step ceiling read within 0.05% of 0.1 ns.
.tran 1n {stop:.6e} 0 2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk q dout ready i(vlogic)
run
meas tran ready_time when v(ready)={vdd / 2} rise=1
meas tran logic_supply avg i(vlogic) from={start:.6e} to={stop:.6e}
let ready_at = ready_time
let logic_current = -logic_supply
print ready_at logic_current
wrdata logic_power.txt v(clk) v(q) v(dout) v(ready)
.endc
.end
"""


def check_function(folder, vdd, pattern, ready_at):
    """READY on the 66th rising edge after PD falls, and DOUT taking q at every falling edge of the window."""
    release = RELEASE_CLOCKS * PERIOD
    ready_clocks = (ready_at - release) / PERIOD
    if not READY_CLOCKS - 0.5 < ready_clocks < READY_CLOCKS - 0.5 + 0.25:
        raise SystemExit("READY rose %.3f clocks after PD fell, not on rising edge %d" % (ready_clocks, READY_CLOCKS))

    table = read_table(Path(folder) / "logic_power.txt", ["time", "v(q)", "v(dout)", "v(ready)"])
    time = table["time"]
    clocks = range(READY_CLOCKS + SETTLE_CLOCKS, len(pattern) - 1)
    misses = 0
    for k in clocks:
        falling = release + (k + 1) * PERIOD
        taken = np.interp(falling - 1e-9, time, table["v(q)"]) > vdd / 2
        held = np.interp(falling + 5e-9, time, table["v(dout)"]) > vdd / 2
        misses += taken != held
    if misses or np.interp(time[-1], time, table["v(ready)"]) < vdd / 2:
        raise SystemExit("DOUT missed q on %d of %d clocks, or READY fell" % (misses, len(clocks)))


def logic_current(folder, header, vdd):
    """Mean supply current in A of sd_ctrl's gate-level netlist and its clock gate, READY high, q random."""
    if not GATES.is_file():
        raise SystemExit("missing %s: run make gates" % GATES)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pattern = bits(READY_CLOCKS + SETTLE_CLOCKS + WINDOW_CLOCKS)
    ready_at, current = ngspice(folder, "logic_power", deck(header, vdd, pattern), ["ready_at", "logic_current"])
    check_function(folder, vdd, pattern, ready_at)
    return current
