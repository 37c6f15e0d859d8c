import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from galley_sigma import measure, model  # noqa: E402
from logic_power import logic_current  # noqa: E402
from simulation import macro_deck, ngspice  # noqa: E402

PERIOD = 31.25e-9
U = 0.5  # input, half scale
REFERENCE = 0.4


def analyse(folder, vdd):
    with open(folder / "modulator.dat") as handle:
        header = handle.readline().split()
    tails1 = [name for name in header if ".xinteg1." in name and "[ids]" in name]
    tails2 = [name for name in header if ".xinteg2." in name and "[ids]" in name]
    if not tails1 or not tails2:
        raise SystemExit("modulator.dat holds no tail current of one of the OTAs")

    names = ["clk", "pd", "dout", "ready", "vdd", "xdut.x1p", "xdut.x1n", "xdut.x2p", "xdut.x2n",
             "xdut.p2", "vsupply#branch"] + tails1 + tails2
    wave = measure.read_wrdata(folder / "modulator.dat", names)
    time = wave["time"]
    figures = {}

    # BITSTREAM
    figures["bitstream_mean"], figures["mean_error_pct"] = measure.bitstream_mean(
        time, wave["dout"], wave["clk"], wave["ready"], vdd, U)

    # WAKE-UP
    tail1 = sum(wave[name] for name in tails1)
    tail2 = sum(wave[name] for name in tails2)
    cm1 = (wave["xdut.x1p"] + wave["xdut.x1n"]) / 2
    cm2 = (wave["xdut.x2p"] + wave["xdut.x2n"]) / 2
    wake = measure.wakeup_time_us(time, wave["pd"], tail1, tail2, cm1, cm2, wave["xdut.p2"], vdd)
    figures["wake_us"] = wake
    figures["ready_margin_us"] = measure.ready_margin_us(time, wave["pd"], wave["ready"], vdd, wake)

    # MACRO POWER OVER THE WINDOW
    ready = measure.crossings(time, wave["ready"], vdd / 2)[0]
    window = (time >= ready + 32 * PERIOD) & (time <= ready + 160 * PERIOD)
    power = -wave["vdd"] * wave["vsupply#branch"]
    span = time[window]
    figures["macro_power_mw"] = 1e3 * ((power[window][1:] + power[window][:-1]) / 2 * np.diff(span)).sum() / (span[-1] - span[0])

    # MODEL AGREEMENT
    # x1 and x2 are read at the end of each p2 in the window, and DOUT there is
    # the decision that both DACs used in that phase. The model's integrators,
    # with the plan's coefficients and without noise, replay that bitstream from
    # the transistors' state at the clock before the window.
    falls = measure.crossings(time, wave["xdut.p2"], 0.9 * vdd, rising=False)
    falls = falls[(falls > ready + 31 * PERIOD) & (falls < ready + 160 * PERIOD)]
    if falls.size < 129:
        raise SystemExit("%d ends of p2 in the window, 129 needed" % falls.size)
    reading = np.linspace(-2.2e-9, -0.2e-9, 21)

    def held(signal):
        return np.array([np.interp(fall + reading, time, signal).mean() for fall in falls])

    x1 = held(wave["xdut.x1p"] - wave["xdut.x1n"]) / REFERENCE
    x2 = held(wave["xdut.x2p"] - wave["xdut.x2n"]) / REFERENCE
    bits = held(wave["dout"])
    if np.any(np.abs(bits - vdd / 2) < 0.4 * vdd):
        raise SystemExit("DOUT is between the rails at the end of a phase 2")
    d = np.where(bits > vdd / 2, 1.0, -1.0)[1:]
    replayed = model.replay(model.Parameters(), np.full(d.size, U), d, x1[0], x2[0])
    figures["x1_peak"] = np.abs(x1[1:]).max()
    figures["model_x1_peak"] = np.abs(replayed.x1).max()
    figures["swing_error_pct"] = 100 * abs(figures["model_x1_peak"] - figures["x1_peak"]) / figures["x1_peak"]
    figures["replay_x1_rms_error"] = np.sqrt(np.mean((replayed.x1 - x1[1:]) ** 2))
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])

    deck = macro_deck(folder, ROOT / "benches/modulator.sp", header, os.environ["SIGNOFF_NETLIST"])
    points = ngspice(folder, "modulator", deck, ["tran_points"])[0]
    figures = analyse(folder, vdd)

    # The d_cosim logic draws nothing from VDD, so its own supply current comes
    # from a run of its gate-level netlist and its clock gate. That run costs
    # about two minutes, so it is made only where active_power is judged (tt,
    # no mismatch). The clock gate and the six output buffers sit in both
    # decks, so their share is counted twice, which errs on the high side.
    judged = os.environ.get("SIGNOFF_CORNER") == "tt" and not os.environ.get("SIGNOFF_SEED")
    logic_mw = 1e3 * vdd * logic_current(folder, header, vdd) if judged else None

    print("tran_points = %d" % points)
    print("bitstream_mean = %.4f" % figures["bitstream_mean"])
    print("mean_error_pct = %.3f" % figures["mean_error_pct"])
    print("wake_us = %.3f" % figures["wake_us"])
    print("ready_margin_us = %.3f" % figures["ready_margin_us"])
    print("macro_power_mw = %.3f" % figures["macro_power_mw"])
    if logic_mw is not None:
        print("logic_power_mw = %.4f" % logic_mw)
        print("power_mw = %.3f" % (figures["macro_power_mw"] + logic_mw))
    print("x1_peak = %.4f" % figures["x1_peak"])
    print("model_x1_peak = %.4f" % figures["model_x1_peak"])
    print("swing_error_pct = %.2f" % figures["swing_error_pct"])
    print("replay_x1_rms_error = %.4f" % figures["replay_x1_rms_error"])

if __name__ == "__main__":
    main()
