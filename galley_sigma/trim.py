import math
from dataclasses import dataclass

# TESTER CONDITIONS
CLOCK_HZ = 32e6
ATEST_VOLTS = 0.6
INPUT_STEP = 0.020  # INP - INN, +20 mV and then swapped


@dataclass(frozen=True)
class Design:
    """Constants of the trim, taken from the design at tt.

    ota1's load is only partly MIM, and its unity-gain frequency rises faster
    than the replica's gm as the code raises the current (its folding node
    speeds up too). So it is estimated as

        gm_reference / (2 pi (c_fixed + scale C)) * (gm / gm_reference)^exponent

    from the replica's gm and capacitance.
    """

    c_fixed: float  # F
    scale: float
    gm_reference: float  # S
    exponent: float
    typical_hz: float


# Fitted by design/trim_design.py at tt and 27 C over the MIM corners at code 6
# and over codes 2 to 11 at the typical MIM (doc/design_notes.rst, "Trim constants").
DESIGN = Design(c_fixed=38.110e-15, scale=0.0462, gm_reference=0.19811e-3, exponent=1.194, typical_hz=273.66e6)


# READINGS

def _current(value, name):
    try:
        current = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} reading {value!r} is not a number") from None
    if not math.isfinite(current):
        raise ValueError(f"{name} reading is {current}")
    if abs(current) > 1e-2:
        raise ValueError(f"{name} reading of {current:.4g} A is not a test-mode current")
    return current


def _pair(readings, name):
    try:
        first, second = readings
    except (TypeError, ValueError):
        raise ValueError(f"{name}: two readings of I(ATEST) expected, got {readings!r}") from None
    return first, second


def replica_gm(normal, swapped, step=INPUT_STEP):
    """gm in S from I(ATEST) into the pin, INP - INN at +step and then at -step."""
    normal = _current(normal, "gm, normal")
    swapped = _current(swapped, "gm, swapped")
    gm = (swapped - normal) / 2 / step
    if not gm > 0:
        raise ValueError(f"I(ATEST) moves {swapped - normal:.4g} A when the inputs swap: "
                         "a replica with gain reads a rise, so the sign or the wiring is wrong")
    return gm


def replica_capacitance(stopped, running, clock_hz=CLOCK_HZ, volts=ATEST_VOLTS):
    """Capacitance in F from I(ATEST) into the pin with CLK stopped and with CLK running."""
    stopped = _current(stopped, "capacitance, CLK stopped")
    running = _current(running, "capacitance, CLK running")
    capacitance = (running - stopped) / (clock_hz * volts)
    if not capacitance > 0:
        raise ValueError(f"I(ATEST) rises {running - stopped:.4g} A with CLK running: "
                         "the capacitance replica draws no charge")
    return capacitance


def estimate_hz(gm, capacitance, design=DESIGN):
    load = design.c_fixed + design.scale * capacitance
    return design.gm_reference / (2 * math.pi * load) * (gm / design.gm_reference) ** design.exponent


# PROCEDURE

def choose_code(read_gm, read_capacitance, design=DESIGN, codes=range(16)):
    """Trim code whose estimated unity-gain frequency is nearest the typical value.

    read_gm(code) gives I(ATEST) with the inputs at +20 mV and swapped, CLK
    stopped low; read_capacitance() gives I(ATEST) with CLK stopped and running,
    inputs equal. The capacitance does not follow the code, so it is read once.
    """
    capacitance = replica_capacitance(*_pair(read_capacitance(), "capacitance"))

    def estimate(code):
        return estimate_hz(replica_gm(*_pair(read_gm(code), "gm at code %d" % code)), capacitance, design)

    code, log = search_code(estimate, design.typical_hz, codes)
    return code, capacitance, log


def search_code(ugf_of_code, target, codes=range(16)):
    codes = list(codes)
    if not codes:
        raise ValueError("no trim codes to search")
    values = {}
    log = []

    def value(index):
        if index not in values:
            result = float(ugf_of_code(codes[index]))
            if not math.isfinite(result):
                raise ValueError(f"code {codes[index]} gives {result}")
            values[index] = result
            log.append((codes[index], result))
        return values[index]

    # lowest code at or above the target
    low, high = 0, len(codes)
    while low < high:
        middle = (low + high) // 2
        if value(middle) < target:
            low = middle + 1
        else:
            high = middle

    neighbours = [index for index in (low - 1, low) if 0 <= index < len(codes)]
    best = min(neighbours, key=lambda index: abs(value(index) - target))

    # A trim leg wired backwards would otherwise steer the search to a wrong code without notice.
    visited = sorted(values)
    for below, above in zip(visited, visited[1:]):
        if values[above] <= values[below]:
            raise ValueError(f"not increasing: code {codes[below]} gives {values[below]:.6g}, code {codes[above]} gives {values[above]:.6g}")

    return codes[best], log


def error_pct(value, target):
    if not target > 0:
        raise ValueError(f"target {target} is not positive")
    return 100 * abs(value - target) / target
