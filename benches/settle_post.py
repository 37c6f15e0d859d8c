import os
import sys
from pathlib import Path

sys.path.insert(0, os.environ.get("ROOT", str(Path(__file__).resolve().parent.parent)))
from galley_sigma import measure  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"])
wave = measure.read_wrdata(folder / "settle.dat", ["time", "x1p", "x1n", "x2p", "x2n", "p2d", "clk"])
time = wave["time"]

# tested edge: the last p2d rise
edge = measure.crossings(time, wave["p2d"], vdd / 2, rising=True)[-1]
for name, output in (("settle", "x1"), ("settle2", "x2")):
    signal = wave[output + "p"] - wave[output + "n"]
    settle = measure.settling_time_ns(time, signal, edge, time[-1])
    step = signal[-1] - signal[time <= edge][-1]
    print("%s_step_mv = %.2f" % (name, 1000 * step))
    print("%s_ns = %.3f" % (name, settle))
