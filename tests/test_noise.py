import math

import numpy as np
import pytest

from galley_sigma.noise import NoiseError, contributors, devices, flicker_band, label, read_raw

NAMES = [
    "frequency",
    "inoise_spectrum",
    "onoise_n.xota.xpair1.nsg13_lv_pmos",
    "onoise_n.xota.xpair1.nsg13_lv_pmos_flicker",
    "onoise_n.xota.xpair1.nsg13_lv_pmos_idid",
    "onoise_n.xota.xsink1.nsg13_lv_nmos",
    "onoise_n.xota.xsink1.nsg13_lv_nmos_flicker",
    "onoise_rsump",
    "onoise_rsump_thermal",
    "onoise_spectrum",
]


def raw_text(names, rows, flags="real"):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: %s" % flags,
             "No. Variables: %d" % len(names), "No. Points: %d" % len(rows), "Variables:"]
    lines += ["\t%d\t%s\tvoltage-density" % (i, name) for i, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(" %d\t%.9e" % (k, row[0]))
        lines += ["\t%.9e" % value for value in row[1:]]
    return "\n".join(lines) + "\n"


def spectrum_row(frequency, pair, sink, resistor):
    total = math.sqrt(pair**2 + sink**2 + resistor**2)
    return [frequency, 1.0, pair, pair, 0.0, sink, sink, resistor, resistor, total]


@pytest.fixture
def plot(tmp_path):
    # at 1 kHz the sink has 3/4 of the power, at 100 kHz the pair has 3/4
    rows = [spectrum_row(1e3, 1.0, math.sqrt(3.0), 0.0), spectrum_row(1e5, math.sqrt(3.0), 1.0, 0.0)]
    path = tmp_path / "ota1_noise.raw"
    path.write_text(raw_text(NAMES, rows))
    return path


def test_read_raw(plot):
    names, table = read_raw(plot)
    assert names == NAMES
    assert table.shape == (2, len(NAMES))
    assert table[1, 0] == pytest.approx(1e5)


def test_device_totals_only():
    assert devices(NAMES) == ["onoise_n.xota.xpair1.nsg13_lv_pmos", "onoise_n.xota.xsink1.nsg13_lv_nmos", "onoise_rsump"]


def test_labels():
    assert label("onoise_n.xota.xsink1.nsg13_lv_nmos") == "xsink1"
    assert label("onoise_n.xbias.xcmdio.nsg13_lv_nmos") == "xbias.xcmdio"
    assert label("onoise_rsump") == "rsump"


def test_shares_in_both_orders(plot):
    names, table = read_raw(plot)
    low = contributors(names, table, 1e3)
    high = contributors(names, table, 1e5)
    assert [name for name, _ in low][:2] == ["xsink1", "xpair1"]
    assert [share for _, share in low][:2] == pytest.approx([0.75, 0.25])
    assert [name for name, _ in high][:2] == ["xpair1", "xsink1"]
    assert [share for _, share in high][:2] == pytest.approx([0.75, 0.25])


def test_no_point_near_the_frequency(plot):
    names, table = read_raw(plot)
    with pytest.raises(NoiseError):
        contributors(names, table, 10e3)


def test_devices_must_add_up(tmp_path):
    row = spectrum_row(1e3, 1.0, 1.0, 0.0)
    row[-1] *= 2  # a total that the devices do not explain
    path = tmp_path / "short.raw"
    path.write_text(raw_text(NAMES, [row]))
    names, table = read_raw(path)
    with pytest.raises(NoiseError):
        contributors(names, table, 1e3)


def test_missing_values(tmp_path, plot):
    path = tmp_path / "cut.raw"
    path.write_text(plot.read_text().rsplit("\n", 4)[0] + "\n")
    with pytest.raises(NoiseError):
        read_raw(path)


def test_garbled_value(tmp_path, plot):
    path = tmp_path / "garbled.raw"
    path.write_text(plot.read_text().replace("\t1.000000000e+00", "\tone", 1))
    with pytest.raises(NoiseError):
        read_raw(path)


def test_complex_plot_refused(tmp_path):
    path = tmp_path / "complex.raw"
    path.write_text(raw_text(NAMES, [spectrum_row(1e3, 1.0, 1.0, 0.0)], flags="complex"))
    with pytest.raises(NoiseError):
        read_raw(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("")
    with pytest.raises(NoiseError):
        read_raw(path)


def test_flicker_band():
    assert flicker_band(1e-10, 1.5e3, 250e3) == pytest.approx(1e-10 * np.log(250e3 / 1.5e3))
    with pytest.raises(NoiseError):
        flicker_band(1e-10, 250e3, 1.5e3)
