import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", str(Path(__file__).resolve().parent.parent)))
from galley_sigma import measure, spectrum  # noqa: E402

COUNT = 128
SIGNAL_BIN = 1
HARMONIC_EDGE = 3  # bins of harmonics 2 and 3 of the band-edge tone
PERIOD = 31.25e-9
SWING = 0.4

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"])
wave = measure.read_wrdata(folder / "sampling.dat", ["time", "sampled", "p1", "x1"])

# SAMPLES AT THE END OF EACH P1
# Cs1 is read as p1 falls through a tenth of the supply, where the top-plate
# switches are hard off and the input switches have not yet begun to open.
# Later, their charge injection moves both plates through the top plate's
# parasitic and the voltage across Cs1 no longer follows the charge it holds.
edges, samples = spectrum.samples_at_edges(wave["time"], wave["sampled"], wave["p1"], vdd / 10, COUNT, PERIOD)

# A saturated first integrator would leave the figure without meaning. x1 is
# held through phase 1, so it is read at the same edges.
x1_peak = np.abs(np.interp(edges, wave["time"], wave["x1"])).max()
if x1_peak > SWING:
    raise SystemExit("x1 reaches %.3f V, beyond the %.1f V swing" % (x1_peak, SWING))

print("sampling_harmonics_dbc = %.2f" % spectrum.harmonics_dbc(samples, SIGNAL_BIN, HARMONIC_EDGE))
print("sampling_x1_peak_mv = %.1f" % (1000 * x1_peak))
