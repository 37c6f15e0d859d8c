import dataclasses
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from galley_sigma import measure, model, noise  # noqa: E402
from simulation import ngspice, read_table, subcircuit  # noqa: E402

PERIOD = 31.25e-9
REFERENCE = 0.4  # VREFP - VREFN, full scale of the loop's units
BOLTZMANN = 1.380649e-23
AMPLITUDE_DBFS = -6
PHASES = 8  # records of 2^16 samples, input phase spread over half a turn
FLICKER_BAND = (1.5e3, 250e3)  # Hz, the model's lowest bins to the band edge
CONTRIBUTOR_FREQUENCIES = (1e3, 100e3)
CONTRIBUTORS = 6

# CHARGE-TRANSFER RECORD
# The loop runs on its own comparator. WAKE clocks at zero input bring up the
# bias and both common modes, then the input sweeps +-0.8 of full scale. Two
# clocks with forced decisions follow: the first brings x1 below zero, the
# second is the settling test, input at 0.9 against the opposite DAC level.
WAKE = 12
RECORD = 24
SWEEP = 0.8
TEST_INPUT = 0.9
GRID_STEP = 50e-12
CLOCK_START = 60e-9
CHANGE = 2e-9
READ_SPAN = (0.7e-9, 0.2e-9)  # before the fall of p2, clear of its edge
FIT_RESIDUAL_LIMIT = 0.5e-3  # V, a transfer no longer linear in the coefficients


def stimulus():
    sweep = SWEEP * np.sin(3 * np.pi * (np.arange(RECORD) + 0.5) / RECORD)
    u = np.concatenate([np.zeros(WAKE), sweep, [0.0, TEST_INPUT]])
    forced = {len(u) - 2: 1.0, len(u) - 1: -1.0}
    return u, forced


def clock_start(k):
    return CLOCK_START + k * PERIOD


def transfer_deck(header, netlist, u, forced):
    clocks = len(u)

    # Input and forced decisions change 2 ns into phase 1, after p2d has
    # opened the DAC switches at every corner and about when the comparator decides.
    inp, inn = ["0 0 50n 0.6"], ["0 0 50n 0.6"]
    for k in range(1, clocks):
        t = clock_start(k) + CHANGE
        for points, sign in ((inp, 1), (inn, -1)):
            points.append("%.4e %.6f %.4e %.6f" % (t, 0.6 + sign * REFERENCE / 2 * u[k - 1],
                                                   t + 0.1e-9, 0.6 + sign * REFERENCE / 2 * u[k]))
    first = min(forced)
    select = "0 0 %.4e 0 %.4e 1" % (clock_start(first) + CHANGE, clock_start(first) + CHANGE + 0.1e-9)
    levels = ["0 %s" % ("{vdd}" if forced[first] > 0 else "0")]
    for k in sorted(forced)[1:]:
        t = clock_start(k) + CHANGE
        levels.append("%.4e %s %.4e %s" % (t, "{vdd}" if forced[k - 1] > 0 else "0", t + 0.1e-9, "{vdd}" if forced[k] > 0 else "0"))

    # Breakpoints every 50 ps over the tested phase 2 resolve its step.
    start = clock_start(clocks - 1) + PERIOD / 2 - 1e-9
    grid = " ".join("%.5e %d" % (start + i * GRID_STEP, i % 2) for i in range(int(PERIOD / 2 / GRID_STEP) + 40))

    # One more phase 1 ends the tested phase 2 at its own clock edge.
    stop = clock_start(clocks) + 2e-9
    lines = ["galley-sigma charge transfer of both integrators", header, ".include %s" % netlist,
             ".include %s" % (ROOT / "blocks/integ1.spice"), ".include %s" % (ROOT / "blocks/integ2.spice"),
             ".param tclk=%g clocks=%d" % (PERIOD, clocks + 1),
             (ROOT / "benches/sndr_transfer.inc").read_text(),
             "Vinp inp_src 0 pwl(%s)" % " ".join(inp),
             "Vinn inn_src 0 pwl(%s)" % " ".join(inn),
             "Vselect select 0 pwl(%s)" % select,
             "Vforced forced 0 pwl(%s)" % " ".join(levels),
             "Vgrid grid 0 pwl(0 0 %s)" % grid,
             # a 0.5 ns ceiling gave the same coefficients to four digits at tt
             ".options method=gear",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "save x1p x1n x2p x2n p2 p2d q",
             "tran 0.1n %.4e 0 1n" % stop,
             "let x1 = v(x1p) - v(x1n)",
             "let x2 = v(x2p) - v(x2n)",
             "wrdata transfer.dat x1 x2 p2 p2d q",
             "let points = length(time)",
             'echo "transfer_points = $&points"',
             ".endc", ".end", ""]
    return "\n".join(lines)


# COEFFICIENTS

@dataclasses.dataclass
class Transfer:
    a1: float
    a1_dac: float
    g: float
    g_sigma: float  # standard error of the fit, the decisions follow x2 in a closed loop
    k2: float
    k3: float
    k2_sigma: float  # standard errors, as for g
    k3_sigma: float
    offset1: float
    a2: float
    a2b2: float
    offset2: float
    residual1: float  # V rms
    residual2: float


def fit_transfer(x1, x2, u, d, pole1, pole2):
    """The plan's loop equations, fitted clock by clock over the record.

    A term in the previous decision takes up a memory of about 1e-4 of full
    scale that the record shows and the plan's equations lack. It is a linear
    filter on the bitstream, so the model leaves it out.
    """
    record = range(WAKE, len(u) - 1)
    stage1 = np.array([[u[k], u[k] ** 2, u[k] ** 3, -d[k], -x2[k - 1], 1.0, -d[k - 1]] for k in record])
    step1 = np.array([x1[k] - pole1 * x1[k - 1] for k in record])
    c1 = np.linalg.lstsq(stage1, step1, rcond=None)[0]
    left1 = step1 - stage1 @ c1
    covariance = np.linalg.inv(stage1.T @ stage1) * (left1 @ left1) / (len(step1) - stage1.shape[1])
    stage2 = np.array([[x1[k - 1], -d[k], 1.0, -d[k - 1]] for k in record])
    step2 = np.array([x2[k] - pole2 * x2[k - 1] for k in record])
    c2 = np.linalg.lstsq(stage2, step2, rcond=None)[0]
    return Transfer(a1=c1[0], a1_dac=c1[3], g=c1[4], g_sigma=math.sqrt(covariance[4, 4]),
                    k2=c1[1] / c1[0], k3=c1[2] / c1[0],
                    k2_sigma=math.sqrt(covariance[1, 1]) / abs(c1[0]), k3_sigma=math.sqrt(covariance[2, 2]) / abs(c1[0]),
                    offset1=c1[5],
                    a2=c2[0], a2b2=c2[1], offset2=c2[2],
                    residual1=REFERENCE * np.std(left1),
                    residual2=REFERENCE * np.std(step2 - stage2 @ c2))


# SETTLING OF THE TESTED PHASE 2

@dataclasses.dataclass
class Step:
    size: float  # full scales
    settle_ns: float  # to 0.1%, from the DAC edge
    delay: float  # s, until the kick at the DAC edge is undone
    slew: float  # full scales per s, 10% to 50% of the step
    tau: float  # s, from 2% to 0.2% of the step
    phase: float  # s, from the end of the kick to the end of the phase


def last_crossing(time, error, level):
    index = np.flatnonzero(error > level)
    if index.size == 0 or index[-1] + 1 >= time.size:
        raise SystemExit("the tested step never comes within %.3g of its final value" % level)
    i = index[-1]
    return time[i] + (error[i] - level) * (time[i + 1] - time[i]) / (error[i] - error[i + 1])


def tested_step(time, x, edge, end):
    window = (time >= edge) & (time <= end)
    t, x = time[window], x[window] / REFERENCE
    start, final = x[0], np.interp(end, time[window], x)
    size = final - start
    if abs(size) < 0.05:
        raise SystemExit("the tested step is only %.4f of full scale" % size)
    toward = (x - start) / size  # 0 at the edge, 1 at the end of the phase

    back = t[0]
    wrong = np.flatnonzero(toward < -1e-3)
    if wrong.size:
        back = t[wrong[-1] + 1] if wrong[-1] + 1 < t.size else t[-1]
    rising = lambda level: t[np.flatnonzero(toward >= level)[0]]  # noqa: E731
    error = np.abs(x - final)
    tau = (last_crossing(t, error, 2e-3 * abs(size)) - last_crossing(t, error, 2e-2 * abs(size))) / math.log(10)
    return Step(size=size, settle_ns=1e9 * (last_crossing(t, error, 1e-3 * abs(size)) - edge),
                delay=back - edge, slew=0.4 * abs(size) / (rising(0.5) - rising(0.1)), tau=tau, phase=end - back)


# CAPACITORS
# Units are counted from the netlists and measured at the corner; the
# extraction keeps each MIM unit as a device.

def units(text, subckt, pairs):
    body = subcircuit(text, subckt)
    counted = {}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[3] != "cap_cmim" or (fields[1], fields[2]) not in pairs:
            continue
        size = dict(re.findall(r"\b([wl])=([0-9.]+)u", line))
        counted.setdefault(pairs[(fields[1], fields[2])], []).append((float(size["w"]), float(size["l"])))
    return counted


def capacitance_deck(header, sizes):
    lines = ["galley-sigma MIM units at the corner", header]
    for i, (w, l) in enumerate(sizes):
        lines += ["XC%d plate%d 0 cap_cmim w=%gu l=%gu" % (i, i, w, l), "V%d plate%d 0 dc 0 ac 1" % (i, i)]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for i in range(len(sizes)):
        lines += ["let c%d = mag(i(v%d))/(2*pi*1e6)" % (i, i), 'echo "c%d = $&c%d"' % (i, i)]
    return "\n".join(lines + [".endc", ".end", ""])


# OTA NOISE

def ota_noise(folder, name, gain_1mhz):
    spectra = read_table(folder / name, ["frequency", "inoise_spectrum", "onoise_spectrum"])
    frequency, density = spectra["frequency"], spectra["inoise_spectrum"] ** 2

    # closed-loop noise gain at 1 MHz, corrected for the OTA's own finite gain there
    at = np.argmin(np.abs(frequency - 1e6))
    measured = spectra["onoise_spectrum"][at] / spectra["inoise_spectrum"][at]
    noise_gain = measured / (1 - measured / gain_1mhz)

    # S(f) = white + K/f over 1 kHz to 1 MHz, fitted in relative error
    band = (frequency >= 1e3) & (frequency <= 1e6)
    basis = np.column_stack([1 / density[band], 1 / (frequency[band] * density[band])])
    white, flicker = np.linalg.lstsq(basis, np.ones(band.sum()), rcond=None)[0]
    if flicker <= 0 or white <= 0:
        raise SystemExit("%s: the input noise fits no white and 1/f parts" % name)
    return noise_gain, white, flicker


# BLOCK RUNS

def run_blocks(folder, header, netlist):
    figures = {}

    # OTA loops, gain, unity-gain frequency and noise
    for ota in ("ota1", "ota2"):
        title, body = (ROOT / ("benches/%s_loop.sp" % ota)).read_text().split("\n", 1)
        harness = ".include $ROOT/benches/ota_loop.inc"
        if body.count(harness) != 1:
            raise SystemExit("benches/%s_loop.sp no longer includes the loop harness" % ota)
        body = body.replace(harness, (ROOT / "benches/ota_loop.inc").read_text())

        # every device's share of the output noise, written as a raw plot
        sweep = "noise v(outp,outn) vprbp dec 10 100 10g"
        if body.count(sweep + "\n") != 1 or body.count("wrdata ota_noise.dat") != 1:
            raise SystemExit("benches/ota_loop.inc no longer has the noise run this script extends")
        body = body.replace(sweep + "\n", sweep + " 1\n")
        body = body.replace("wrdata ota_noise.dat", "set filetype=ascii\nwrite %s_noise.raw\nwrdata %s_noise.dat" % (ota, ota))
        names = ["gain_db", "gain_1mhz", "ugf_dm_mhz", "noise_out_uv", "vocm"]
        values = ngspice(folder, "%s_loop" % ota, "\n".join([title, header, ".include %s" % netlist, body]), names)
        figures[ota] = dict(zip(names, values))
        figures[ota]["noise"] = ota_noise(folder, "%s_noise.dat" % ota, figures[ota]["gain_1mhz"])
        try:
            names, table = noise.read_raw(folder / ("%s_noise.raw" % ota))
            figures[ota]["contributors"] = {frequency: noise.contributors(names, table, frequency)
                                            for frequency in CONTRIBUTOR_FREQUENCIES}
        except noise.NoiseError as error:
            raise SystemExit("%s: %s" % (ota, error))

    # comparator offset, the deck's own search without its decision test
    text = (ROOT / "benches/comparator.sp").read_text()
    title, body = text.split("\n", 1)
    cut = re.search(r"(?s)\* DECISIONS\n.*?(?=\* OFFSET SEARCH\n)", body)
    if not cut or body.count("repeat 13") != 1 or body.count("tran 10p 52n") != 2:
        raise SystemExit("benches/comparator.sp no longer has the sections and steps this script cuts")
    # 0.6 mV against x2's 0.14 V is enough here, and a decision needs no 10 ps steps
    body = body.replace(cut[0], "").replace("repeat 13", "repeat 8").replace("tran 10p 52n", "tran 20p 52n")
    figures["offset_v"] = 1e-3 * ngspice(folder, "comparator_offset", "\n".join([title, header, ".include %s" % netlist, body]),
                                               ["offset_signed_mv"])[0]

    # capacitors
    netlist_text = Path(netlist).read_text()
    stage1 = units(netlist_text, "int1_core", {("topp", "csp"): "cs1", ("topp", "cgp"): "cg"})
    stage2 = units((ROOT / "blocks/integ2.spice").read_text(), "integ2",
                   {("topp", "csp"): "cs2", ("topp", "cdp"): "cd2", ("sump", "outp"): "ci2"})
    counted = {**stage1, **stage2}
    if set(counted) != {"cs1", "cg", "cs2", "cd2", "ci2"}:
        raise SystemExit("capacitor units found for %s only" % ", ".join(sorted(counted)))
    sizes = sorted({size for found in counted.values() for size in found})
    measured = ngspice(folder, "capacitance", capacitance_deck(header, sizes), ["c%d" % i for i in range(len(sizes))])
    unit = dict(zip(sizes, measured))
    figures["capacitance"] = {name: sum(unit[size] for size in found) for name, found in counted.items()}
    return figures


# MODEL

def model_at_level(parameters, seed):
    """Records at AMPLITUDE_DBFS and their mean signal, in-band noise and harmonic powers."""
    results = [model.analyse(parameters, AMPLITUDE_DBFS, seed=seed * 1000 + k, phase=k * math.pi / PHASES)
               for k in range(PHASES)]
    signal = np.mean([r.sndr.signal_power for r in results])
    in_band = np.mean([r.sndr.signal_power * 10 ** (r.sndr.noise_dbc / 10) for r in results])
    harmonics = np.mean([r.sndr.signal_power * 10 ** (r.sndr.harmonics_dbc / 10) for r in results])
    return results, signal, in_band, harmonics


def sndr_of(signal, in_band, harmonics):
    return 10 * math.log10(signal / (in_band + harmonics))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    blocks = run_blocks(folder, header, netlist)
    gain1 = 10 ** (blocks["ota1"]["gain_db"] / 20)
    gain2 = 10 ** (blocks["ota2"]["gain_db"] / 20)

    # CHARGE TRANSFER
    # Finite gain leaves a1/A of x1 behind each clock. The pole is set from
    # the loop deck's DC gain and the plan's coefficients, which are the fit's
    # to within a few percent.
    plan = model.Parameters()
    pole1 = 1 - plan.a1 / gain1
    pole2 = 1 - (plan.a2 + plan.a2b2) / gain2
    u, forced = stimulus()
    ngspice(folder, "transfer", transfer_deck(header, netlist, u, forced), ["transfer_points"])
    wave = read_table(folder / "transfer.dat", ["time", "x1", "x2", "p2", "p2d", "q"])
    time = wave["time"]
    falls = measure.crossings(time, wave["p2"], 0.9 * vdd, rising=False)
    falls = falls[falls > CLOCK_START + PERIOD / 2]  # p2 can rise with the supply
    if falls.size != len(u):
        raise SystemExit("p2 falls %d times, %d clocks were run" % (falls.size, len(u)))
    reading = np.linspace(-READ_SPAN[0], -READ_SPAN[1], 11)
    x1 = np.array([np.interp(fall + reading, time, wave["x1"]).mean() for fall in falls]) / REFERENCE
    x2 = np.array([np.interp(fall + reading, time, wave["x2"]).mean() for fall in falls]) / REFERENCE

    # The SR latch holds q through phase 2, so q there is the decision both DACs used.
    q = np.array([np.interp(fall + reading, time, wave["q"]).mean() for fall in falls])
    if np.any(np.abs(q[1:] - vdd / 2) < 0.4 * vdd):  # the latch may still be rising with the supply in clock 0
        raise SystemExit("q is between the rails at the end of a phase 2")
    d = np.where(q > vdd / 2, 1.0, -1.0)
    if any(d[k] != level for k, level in forced.items()):
        raise SystemExit("the forced decisions did not reach the DACs")
    transfer = fit_transfer(x1, x2, u, d, pole1, pole2)
    if max(transfer.residual1, transfer.residual2) > FIT_RESIDUAL_LIMIT:
        raise SystemExit("the loop equations leave %.0f and %.0f uV rms of the transfer unexplained"
                         % (1e6 * transfer.residual1, 1e6 * transfer.residual2))

    # tested phase 2: from the DAC edge to the fall of p2
    edge = measure.crossings(time, wave["p2d"], vdd / 2)
    edge = edge[edge < falls[-1]][-1]
    step1 = tested_step(time, wave["x1"], edge, falls[-1])
    step2 = tested_step(time, wave["x2"], edge, falls[-1])

    # NOISE
    # kT/C of each sampling capacitor in both phases, 4kT/C differential.
    # OTA noise is an estimate from .noise: the white part as the closed loop
    # holds it at the end of phase 2, the flicker part as it reaches the input.
    c = blocks["capacitance"]
    ktc1 = math.sqrt(4 * BOLTZMANN * kelvin / c["cs1"] * (1 + c["cg"] / c["cs1"])) / REFERENCE
    gain_noise1, white1, flicker1 = blocks["ota1"]["noise"]
    gain_noise2, white2, flicker2 = blocks["ota2"]["noise"]
    referred1 = (gain_noise1 - 1) / transfer.a1  # (Cs1 + Cp)/Cs1
    ota1_white = 1e-6 * blocks["ota1"]["noise_out_uv"] * (gain_noise1 - 1) / (gain_noise1 * transfer.a1) / REFERENCE
    ota1_flicker = flicker1 * referred1**2 / REFERENCE**2
    ota2_held = 1e-6 * blocks["ota2"]["noise_out_uv"] * (gain_noise2 - 1) / gain_noise2
    stage2_ktc = 4 * BOLTZMANN * kelvin * (transfer.a2**2 / c["cs2"] + transfer.a2b2**2 / c["cd2"])
    x2_noise = math.sqrt(stage2_ktc + ota2_held**2) / REFERENCE

    parameters = model.Parameters(
        a1=transfer.a1, a1_dac=transfer.a1_dac, g=transfer.g, a2=transfer.a2, a2b2=transfer.a2b2,
        pole1=pole1, pole2=pole2, k2=transfer.k2, k3=transfer.k3, offset1=transfer.offset1, offset2=transfer.offset2,
        comparator_offset=blocks["offset_v"] / REFERENCE,
        phase_time1=step1.phase, tau1=step1.tau, slew1=step1.slew,
        phase_time2=step2.phase, tau2=step2.tau, slew2=step2.slew,
        ktc1_rms=ktc1, ota1_white_rms=ota1_white, ota1_flicker=ota1_flicker, x2_noise_rms=x2_noise)

    # The parameters are kept with the run for longer records outside CI.
    (folder / "model_parameters.json").write_text(json.dumps(dataclasses.asdict(parameters), indent=1) + "\n")

    # MODEL AT -6 DBFS
    # The same seeds and records without the flicker term and without any
    # noise show what each part costs.
    results, signal, in_band, harmonics = model_at_level(parameters, seed)
    quiet = dataclasses.replace(parameters, ota1_flicker=0.0)
    no_flicker = model_at_level(quiet, seed)
    silent = model_at_level(dataclasses.replace(quiet, ktc1_rms=0.0, ota1_white_rms=0.0, x2_noise_rms=0.0), seed)

    print("Figures named model_ and sndr_db come from the loop model with this run's block parameters;")
    print("OTA noise figures are estimates from .noise of each OTA in its integrating phase.")
    print("sndr_db = %.2f dB, model, -6 dBFS, %d records of 2^16" % (sndr_of(signal, in_band, harmonics), PHASES))
    print("model_noise_dbc = %.2f" % (10 * math.log10(in_band / signal)))
    print("model_harmonics_dbc = %.2f" % (10 * math.log10(harmonics / signal)))
    print("model_sndr_spread_db = %.2f" % np.ptp([r.sndr.sndr_db for r in results]))
    print("model_x1_peak = %.3f" % max(r.x1_peak for r in results))
    print("model_x2_peak = %.3f" % max(r.x2_peak for r in results))
    print("model_sndr_no_flicker_db = %.2f" % sndr_of(*no_flicker[1:]))
    print("model_sndr_no_noise_db = %.2f" % sndr_of(*silent[1:]))

    # PARAMETERS AND THEIR SOURCES
    print("transfer_a1 = %.5f" % transfer.a1)
    print("transfer_a1_dac = %.5f" % transfer.a1_dac)
    print("transfer_g = %.4e" % transfer.g)
    print("transfer_g_sigma = %.1e" % transfer.g_sigma)
    print("transfer_a2 = %.5f" % transfer.a2)
    print("transfer_a2b2 = %.5f" % transfer.a2b2)
    print("transfer_k2 = %.3e" % transfer.k2)
    print("transfer_k3 = %.3e" % transfer.k3)
    print("transfer_k2_sigma = %.1e" % transfer.k2_sigma)
    print("transfer_k3_sigma = %.1e" % transfer.k3_sigma)
    print("transfer_residual1_uv = %.1f" % (1e6 * transfer.residual1))
    print("transfer_residual2_uv = %.1f" % (1e6 * transfer.residual2))
    for ota in ("ota1", "ota2"):
        print("%s_gain_db = %.2f" % (ota, blocks[ota]["gain_db"]))
        print("%s_ugf_loop_mhz = %.2f" % (ota, blocks[ota]["ugf_dm_mhz"]))
        print("%s_noise_estimate_out_uv = %.1f" % (ota, blocks[ota]["noise_out_uv"]))
        print("%s_noise_estimate_white_nv = %.2f" % (ota, 1e9 * math.sqrt(blocks[ota]["noise"][1])))
        print("%s_noise_estimate_1khz_nv = %.1f" % (ota, 1e9 * math.sqrt(blocks[ota]["noise"][1] + blocks[ota]["noise"][2] / 1e3)))
        for frequency, found in blocks[ota]["contributors"].items():
            band = "%gkhz" % (frequency / 1e3)
            print("%s .noise contributors at %g kHz, share of the output noise power: %s" % (
                ota, frequency / 1e3, ", ".join("%s %.1f%%" % (name, 100 * share) for name, share in found[:CONTRIBUTORS])))
            for name, share in found[:CONTRIBUTORS]:
                print("%s_share_%s_%s_pct = %.1f" % (ota, band, re.sub(r"\W", "_", name), 100 * share))
    print("ota1_flicker_band_v2 = %.3e" % (noise.flicker_band(ota1_flicker, *FLICKER_BAND) * REFERENCE**2))
    print("comparator_offset_mv = %.2f" % (1e3 * blocks["offset_v"]))
    print("cs1_pf = %.4f" % (1e12 * c["cs1"]))
    print("ktc1_uv = %.1f" % (1e6 * REFERENCE * ktc1))
    print("ota1_noise_estimate_sampled_uv = %.1f" % (1e6 * REFERENCE * ota1_white))
    for stage, step in (("1", step1), ("2", step2)):
        print("step%s_fs = %.4f" % (stage, step.size))
        print("settle%s_transfer_ns = %.3f" % (stage, step.settle_ns))
        print("settle%s_model_ns = %.3f" % (stage, 1e9 * (step.delay + model.settling_time(step.size, 1e-3, step.tau, step.slew))))
        print("slew%s_v_per_ns = %.4f" % (stage, REFERENCE * step.slew * 1e-9))
        print("tau%s_ns = %.3f" % (stage, 1e9 * step.tau))
        print("kick%s_ns = %.3f" % (stage, 1e9 * step.delay))


if __name__ == "__main__":
    main()
