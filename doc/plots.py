import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from galley_sigma import measure  # noqa: E402

RUNS = ROOT / "build/signoff/galley-sigma"

parser = argparse.ArgumentParser()
parser.add_argument("--modulator", type=Path, default=Path(str(RUNS) + ".sim.modulator/spec/modulator/tt"))
parser.add_argument("--settle", type=Path, default=Path(str(RUNS) + ".sim.settle/spec/settle/ss_cold"))
parser.add_argument("--vdd-settle", type=float, default=1.08)
parser.add_argument("--output", type=Path, default=ROOT / "doc")
args = parser.parse_args()

# WAKE-UP AND CONVERSION
names = ["pd", "ready", "dout", "xdut.x1p", "xdut.x1n", "xdut.x2p", "xdut.x2n"]
wave = measure.read_wrdata(args.modulator / "modulator.dat", names)
time = wave["time"] * 1e6
figure, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
axes[0].plot(time, wave["pd"], label="PD")
axes[0].plot(time, wave["ready"], label="READY")
axes[0].set_ylabel("V")
axes[0].legend(loc="right")
axes[1].plot(time, wave["xdut.x1p"] - wave["xdut.x1n"], label="x1")
axes[1].plot(time, wave["xdut.x2p"] - wave["xdut.x2n"], label="x2")
axes[1].set_ylabel("V, differential")
axes[1].legend(loc="right")
axes[2].plot(time, wave["dout"])
axes[2].set_ylabel("DOUT, V")
axes[2].set_xlabel("time, us")
figure.suptitle("Whole modulator at tt, DC at half scale")
figure.tight_layout()
figure.savefig(args.output / "modulator_tt.png", dpi=80)

# FIRST INTEGRATOR SETTLING
wave = measure.read_wrdata(args.settle / "settle.dat", ["x1p", "x1n", "p2d"])
edge = measure.crossings(wave["time"], wave["p2d"], args.vdd_settle / 2, rising=True)[-1]
x1 = wave["x1p"] - wave["x1n"]
final = x1[-1]
window = (wave["time"] >= edge - 2e-9) & (wave["time"] <= edge + 20e-9)
figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
axes[0].plot((wave["time"][window] - edge) * 1e9, x1[window])
axes[0].set_ylabel("x1, V")
error = abs(x1[window] - final) / abs(final - x1[wave["time"] <= edge][-1])
axes[1].semilogy((wave["time"][window] - edge) * 1e9, error.clip(1e-6))
axes[1].axhline(1e-3, color="k", linestyle=":")
axes[1].axvline(12, color="k", linestyle=":")
axes[1].set_ylabel("error / step")
axes[1].set_xlabel("time from the p2d edge, ns")
figure.suptitle("First integrator settling at ss_cold, extracted core, full-scale step")
figure.tight_layout()
figure.savefig(args.output / "settle_ss_cold.png", dpi=80)
