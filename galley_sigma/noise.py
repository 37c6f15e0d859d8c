import math
import re

import numpy as np

TOTAL = "onoise_spectrum"
DEVICE_PREFIX = "onoise_"
KIT_MODEL = re.compile(r"\.n?sg13_lv_[np]mos$")


class NoiseError(ValueError):
    pass


# ASCII RAW FILE
# ngspice writes a noise plot this way after `set filetype=ascii` and `write`.

def read_raw(path):
    """Names and a points-by-variables table of one real plot."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise NoiseError(f"{path}: no variables or values")
    if header.get("Flags", "") != "real":
        raise NoiseError(f"{path}: flags {header.get('Flags')!r}, a real plot is needed")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count") from None

    start = lines.index("Variables:") + 1
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise NoiseError(f"{path}: garbled variable list at {line!r}")
        names.append(fields[1])

    values = lines[lines.index("Values:") + 1:] if "Values:" in lines else []
    numbers = []
    for line in values:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise NoiseError(f"{path}: not a number in {line!r}") from None
    if len(names) != count or len(numbers) != count * points:
        raise NoiseError(f"{path}: {len(numbers)} values for {count} variables at {points} points")
    table = np.array(numbers).reshape(points, count)
    if not np.isfinite(table).all():
        raise NoiseError(f"{path}: nan or inf")
    return names, table


# CONTRIBUTORS

def label(name):
    """onoise_n.xota.xsink1.nsg13_lv_nmos -> xsink1; devices outside the OTA keep their path."""
    device = KIT_MODEL.sub("", name[len(DEVICE_PREFIX):])
    device = re.sub(r"^[a-z]\.", "", device)
    return device.removeprefix("xota.")


def devices(names):
    """Each device's own total: a name that no other name extends by _generator."""
    own = [name for name in names if name.startswith(DEVICE_PREFIX) and name != TOTAL]
    ranked = set(own)
    return [name for name in own
            if not any(name.startswith(other + "_") for other in ranked if other != name)]


def contributors(names, table, frequency):
    """(device, share of the output noise power) at the nearest point, largest first."""
    if TOTAL not in names or names[0] != "frequency":
        raise NoiseError("the plot has no frequency or no %s" % TOTAL)
    at = int(np.argmin(np.abs(np.log(table[:, 0] / frequency))))
    if abs(math.log(table[at, 0] / frequency)) > 0.05:
        raise NoiseError("no point within 5%% of %g Hz" % frequency)
    total = table[at, names.index(TOTAL)] ** 2
    found = devices(names)
    power = np.array([table[at, names.index(name)] ** 2 for name in found])
    if total <= 0 or not found or abs(power.sum() / total - 1) > 0.01:
        raise NoiseError("the devices' noise does not add up to the output's at %g Hz" % frequency)
    order = np.argsort(power)[::-1]
    return [(label(found[k]), power[k] / total) for k in order]


def flicker_band(coefficient, low, high):
    """Power of K/f from low to high."""
    if not 0 < low < high:
        raise NoiseError("band edges %g and %g" % (low, high))
    return coefficient * math.log(high / low)
