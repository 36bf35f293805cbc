"""Parameters of the real-number model from AC points probed inside the full chain."""

import cmath
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure import MeasureError

TRIM_CODES, SKEW_CODES, CELL_CODES, CM_CODES = 32, 8, 32, 16
NOMINAL_TRIM = 16
FULL_CODE = CELL_CODES - 1
PROBES = ("out", "bal_i", "bal_q", "vm")
PATHS = ("i", "q")

# The decoder fills every state to this many units with cm_dac, so the load current is the same in all.
LOAD_UNITS = 44

# The trim DAC is binary weighted, so each bit's weight is measured by toggling it about code 16.
TRIM_TOGGLES = tuple(NOMINAL_TRIM ^ (1 << bit) for bit in range(5))

# Each fitted state, with the signs and codes that the decoder gives it: (i_sign, i_code, q_sign, q_code).
FITTED_STATES = {
    0: (0, 31, 0, 0),
    16: (1, 0, 0, 31),
    32: (1, 31, 1, 0),
    48: (0, 0, 1, 31),
    8: (0, 22, 0, 22),
    24: (1, 22, 0, 22),
}


class Forced(NamedTuple):
    """A fitted state whose code and sign on one path are set directly, in place of the decoder's."""
    state: int
    path: str
    code: int
    sign: int

    def codes(self):
        i_sign, i_code, q_sign, q_code = FITTED_STATES[self.state]
        if self.path == "i":
            return self.sign, self.code, q_sign, q_code
        return i_sign, i_code, self.sign, self.code

    def cm_code(self):
        """cm_dac's code that tops the load up to its usual current; a point that it cannot top up fails."""
        _, i_code, _, q_code = self.codes()
        code = LOAD_UNITS - i_code - q_code
        if not 0 <= code < CM_CODES:
            raise MeasureError(f"cm_dac cannot bring {self} to {LOAD_UNITS} units")
        return code


# CELL BIT TOGGLES
# Each bit is turned on alone from code 0 beside the other cell at code 31 (bit 4 at 22), which a fitted
# state gives, so cm_dac can hold the load at 44 units. Toggled off from full scale beside an idle cell,
# bit 4 needed 29 units of cm_dac, which stops at 15. Only the Q sign can be forced, so the Q bit 4 of
# sign 1 is taken from state 8 with its Q sign forced to 1.
CELL_TOGGLES = tuple(1 << bit for bit in range(5))
TOGGLE_STATES = {("i", 0): (48, 8), ("i", 1): (16, 24), ("q", 0): (0, 8), ("q", 1): (32, 8)}

# LOAD
# The shared load's gain falls as signal units replace cm_dac units on it (0.084 % and 0.014 degrees a
# unit at tt), so the model scales both paths by 1 + load_slope * (i_code + q_code - 31).
LOAD_REFERENCE = FULL_CODE


def cell_toggles():
    toggles = []
    for (path, sign), (low_bits, top_bit) in TOGGLE_STATES.items():
        toggles += [Forced(low_bits if code < 16 else top_bit, path, code, sign) for code in CELL_TOGGLES]
    return toggles


def load_units(codes):
    return codes[1] + codes[3] - LOAD_REFERENCE


def load_factor(slope, codes):
    return 1 + slope * load_units(codes)


def state_with(index, sign, code):
    """The fitted state whose path (0 for I, 1 for Q) has this sign and code."""
    return next(state for state, codes in FITTED_STATES.items() if codes[2 * index:2 * index + 2] == (sign, code))


class Point:
    """One AC point at the channel (2.45 GHz unless set): its settings and the complex probes."""

    def __init__(self, state, trim, skew, values):
        missing = [name for name in PROBES if name not in values]
        if missing:
            raise MeasureError(f"point at state {state} lacks the probes {', '.join(missing)}")
        if not all(np.isfinite(complex(values[name])) for name in PROBES):
            raise MeasureError(f"point at state {state} has a probe that is not finite")
        self.state, self.trim, self.skew = state, trim, skew
        self.values = {name: complex(values[name]) for name in PROBES}

    def __getitem__(self, name):
        return self.values[name]


def path_gains(points, vga):
    """VM gains of the I and Q paths, from the output through vga against both balun outputs at two or more skews.

    The skew bank moves the two balun outputs apart, so a least-squares fit over the skew codes
    separates the two paths of one state. Returns both gains and the largest relative residual.
    """
    if len({point.skew for point in points}) < 2:
        raise MeasureError("separating the I and Q paths needs points at two or more skew codes")
    drives = np.array([[point["bal_i"], point["bal_q"]] for point in points])
    outputs = np.array([point["out"] / vga for point in points])
    solution, _, rank, _ = np.linalg.lstsq(drives, outputs, rcond=None)
    if rank < 2:
        raise MeasureError("the balun outputs do not move apart over the skew codes")
    residual = np.max(np.abs(drives @ solution - outputs) / np.abs(outputs))
    return complex(solution[0]), complex(solution[1]), float(residual)


def bit(value, index):
    return (value >> index) & 1


def trim_factors(toggled):
    """Trim factor for every code from its value at the five toggled codes, as a sum of bit weights in log."""
    weights = []
    for index, code in enumerate(TRIM_TOGGLES):
        if code not in toggled or toggled[code] == 0:
            raise MeasureError(f"the trim factor at code {code} is missing")
        logarithm = cmath.log(toggled[code])
        weights.append(logarithm if bit(code, index) else -logarithm)
    return [cmath.exp(sum((bit(code, index) - bit(NOMINAL_TRIM, index)) * weight
                          for index, weight in enumerate(weights)))
            for code in range(TRIM_CODES)]


def cell_codes(feedthrough, full, toggled):
    """Cell gain at every code, as its code-0 feedthrough plus the weight of each bit that is on.

    toggled holds the gain at each single-bit code, so a bit's weight is that gain less the
    feedthrough. All five weights are then scaled by one complex factor that makes code 31 give the
    measured full-scale gain.
    """
    weights = []
    for code in CELL_TOGGLES:
        if code not in toggled:
            raise MeasureError(f"the cell gain at code {code} is missing")
        weights.append(toggled[code] - feedthrough)
    if abs(sum(weights)) == 0:
        raise MeasureError("the toggled cell gains add up to nothing")
    scale = (full - feedthrough) / sum(weights)
    return [complex(feedthrough + scale * sum(weight for index, weight in enumerate(weights) if bit(code, index)))
            for code in range(CELL_CODES)]


def fit(points, tone, detector_gain, detector_offset, comparator_offset, detector_range=None, comparator_offset_order2=None):
    """Model parameters from the probed points; see fit_points for the points needed.

    Without a range the model's detector is unlimited, and without an order-2 offset both orders take
    comparator_offset.
    """
    by_state = {}
    for point in points:
        by_state.setdefault(point.state, []).append(point)
    missing = [state for state in FITTED_STATES if state not in by_state]
    if missing:
        raise MeasureError(f"no points at states {missing}")

    # VGA AND BUFFER
    # The output's phase against the VM node's differs from state to state (0.5 degrees peak to peak
    # at tt, 1 at ss_hot), so every gain below is taken from the output and referred to the VM node
    # through one mean VGA gain.
    vga = complex(np.mean([point["out"] / point["vm"] for point in points]))

    # PATHS OF EACH FITTED STATE, AT THE NOMINAL TRIM
    gains, residual = {}, 0.0
    for state in FITTED_STATES:
        nominal = [point for point in by_state[state] if point.trim == NOMINAL_TRIM]
        gain_i, gain_q, misfit = path_gains(nominal, vga)
        gains[state] = (gain_i, gain_q)
        residual = max(residual, misfit)

    # LOAD
    forced = {}
    for point in points:
        if not isinstance(point.state, Forced):
            continue
        base, path, code, sign = point.state
        if base not in gains or path not in PATHS or code not in CELL_TOGGLES or point.trim != NOMINAL_TRIM:
            raise MeasureError(f"the toggled point {point.state} at trim {point.trim} is not one that the fit takes")
        if point.skew in [other.skew for other in forced.get(point.state, [])]:
            raise MeasureError(f"the toggled point {point.state} is given twice at skew code {point.skew}")
        forced.setdefault(point.state, []).append(point)

    # Each toggle is taken at two skew codes, which separates its own path's gain from the other's. With
    # the other path's gain subtracted instead, a change of 0.4 % in it beside bit 0 at ss_cold read as
    # 13 % of bit 0. Against its base state the other path gives ratio * (1 + slope * base units) =
    # 1 + slope * toggle units, which every toggle adds to one least-squares slope.
    separated, terms, changes = {}, [], []
    for toggle, found in forced.items():
        if len(found) < 2:
            raise MeasureError(f"the toggled point {toggle} needs two or more skew codes")
        index = PATHS.index(toggle.path)
        both = path_gains(found, vga)
        separated[toggle] = both[index]
        ratio = both[1 - index] / gains[toggle.state][1 - index]
        terms.append(load_units(toggle.codes()) - ratio * load_units(FITTED_STATES[toggle.state]))
        changes.append(ratio - 1)
    if not terms:
        raise MeasureError("no toggled points for the cells and the load")
    terms, changes = np.array(terms), np.array(changes)
    slope = complex(np.sum(np.conj(terms) * changes) / np.sum(np.abs(terms) ** 2))

    # CELLS, BIT BY BIT
    toggled = {}
    for toggle, own in separated.items():
        toggled.setdefault((toggle.path, toggle.sign), {})[toggle.code] = own / load_factor(slope, toggle.codes())
    cells = {}
    for index, path in enumerate(PATHS):
        for sign in (0, 1):
            full, idle = state_with(index, sign, FULL_CODE), state_with(index, sign, 0)
            cells[path, sign] = cell_codes(gains[idle][index] / load_factor(slope, FITTED_STATES[idle]),
                                           gains[full][index] / load_factor(slope, FITTED_STATES[full]),
                                           toggled.get((path, sign), {}))

    # TRIM, AS THE I PATH'S GAIN OVER THE Q PATH'S
    # iq_trim moves a unit from one reference to the other, so the Q path falls as the I path rises.
    # Only their ratio decides the comparisons and the errors, so the model carries it on the I path.
    toggled = {}
    feed_q, main_i = gains[0][1], gains[0][0]
    feed_i, main_q = gains[16][0], gains[16][1]
    for code in TRIM_TOGGLES:
        at_i = [point for point in by_state[0] if point.trim == code]
        at_q = [point for point in by_state[16] if point.trim == code]
        if len(at_i) != 1 or len(at_q) != 1:
            raise MeasureError(f"trim code {code} needs one point at state 0 and one at state 16")
        ratio_i = (at_i[0]["out"] / vga - feed_q * at_i[0]["bal_q"]) / (main_i * at_i[0]["bal_i"])
        ratio_q = (at_q[0]["out"] / vga - feed_i * at_q[0]["bal_i"]) / (main_q * at_q[0]["bal_q"])
        toggled[code] = ratio_i / ratio_q

    # HYBRID AND BALUNS PER SKEW CODE
    hybrid = {}
    for skew in range(SKEW_CODES):
        at_skew = [point for point in points
                   if point.skew == skew and point.trim == NOMINAL_TRIM and not isinstance(point.state, Forced)]
        if not at_skew:
            raise MeasureError(f"no point at skew code {skew}")
        hybrid[skew] = (np.mean([point["bal_i"] for point in at_skew]), np.mean([point["bal_q"] for point in at_skew]))

    return {
        "tone": tone,
        "vga": vga,
        "load_slope": slope,
        "hybrid_i": [complex(hybrid[skew][0]) for skew in range(SKEW_CODES)],
        "hybrid_q": [complex(hybrid[skew][1]) for skew in range(SKEW_CODES)],
        "cell_i": [cells["i", 0], cells["i", 1]],
        "cell_q": [cells["q", 0], cells["q", 1]],
        "trim": trim_factors(toggled),
        "detector_gain": detector_gain,
        "detector_offset": detector_offset,
        "comparator_offset": comparator_offset,
        "detector_range": detector_range,
        "comparator_offset_order2": comparator_offset_order2,
        "fit_residual": residual,
    }


def fit_points(nominal_skew, refine_skews):
    """The (state, trim, skew) points that fit() needs.

    The skew pass compares states 8 and 24, so they are taken at every skew code, which also gives
    the hybrid term of each code. The other states need only enough skew codes to separate their paths.
    Each cell bit of each sign is toggled at the nominal skew and at the refinement skew farthest from it.
    """
    points = []
    for state in FITTED_STATES:
        skews = range(SKEW_CODES) if state in (8, 24) else refine_skews
        points += [(state, NOMINAL_TRIM, skew) for skew in skews]
    for state in (0, 16):
        points += [(state, code, nominal_skew) for code in TRIM_TOGGLES]
    other_skew = max(refine_skews, key=lambda skew: abs(skew - nominal_skew))
    points += [(toggle, NOMINAL_TRIM, skew) for toggle in cell_toggles() for skew in (nominal_skew, other_skew)]
    return points


def model_gain(parameters, codes, trim, skew):
    """The model's equation for one set of codes, for figures that the Icarus run does not print."""
    i_sign, i_code, q_sign, q_code = codes
    load = load_factor(parameters.get("load_slope", 0), codes)
    return parameters["vga"] * load * (parameters["trim"][trim] * parameters["cell_i"][i_sign][i_code] * parameters["hybrid_i"][skew]
                                       + parameters["cell_q"][q_sign][q_code] * parameters["hybrid_q"][skew])


MODEL_TERMS = ("trim", "cells", "feedthrough", "hybrid", "load")


def without(parameters, term):
    """A copy of the parameters with one term made ideal, to show what that term adds to the error.

    trim: a ratio of exactly 1 at every code. cells: every cell the same ideal DAC, code/31 of one
    full-scale gain, negated for sign 1. feedthrough: each cell less its code-0 gain, scaled down to
    nothing at code 31. hybrid: the Q port exactly 90 degrees from the I port at equal amplitude, at
    every skew code. load: the same gain whatever the codes.
    """
    ideal = dict(parameters)
    if term == "trim":
        ideal["trim"] = [1 + 0j] * TRIM_CODES
    elif term == "cells":
        full = parameters["cell_i"][0][CELL_CODES - 1]
        scale = np.mean([abs(parameters[cell][sign][CELL_CODES - 1]) for cell in ("cell_i", "cell_q") for sign in (0, 1)])
        unit = scale * full / abs(full) / (CELL_CODES - 1)
        curve = [[unit * code * (1 if sign == 0 else -1) for code in range(CELL_CODES)] for sign in (0, 1)]
        ideal["cell_i"], ideal["cell_q"] = curve, [list(values) for values in curve]
    elif term == "feedthrough":
        for cell in ("cell_i", "cell_q"):
            ideal[cell] = [[value - curve[0] * (CELL_CODES - 1 - code) / (CELL_CODES - 1) for code, value in enumerate(curve)]
                           for curve in parameters[cell]]
    elif term == "load":
        ideal["load_slope"] = 0j
    elif term == "hybrid":
        quadrature = np.sign(np.mean(quadrature_deg(parameters["hybrid_i"], parameters["hybrid_q"])))
        if quadrature == 0:
            raise MeasureError("the hybrid has no quadrature sign")
        ideal["hybrid_q"] = [value * 1j * quadrature for value in parameters["hybrid_i"]]
    else:
        raise MeasureError(f"the model has no term {term}")
    return ideal


def write(parameters, path, heading):
    """The parameter file that model/kaibeam_model.sv reads."""
    def pair(value):
        return f"{value.real:.9e} {value.imag:.9e}"

    lines = [f"# {heading}", f"tone {parameters['tone']:.6g}", f"vga {pair(parameters['vga'])}"]
    if parameters.get("load_slope") is not None:
        lines.append(f"load_slope {pair(complex(parameters['load_slope']))}")
    for skew in range(SKEW_CODES):
        lines.append(f"hybrid_i {skew} {pair(parameters['hybrid_i'][skew])}")
    for skew in range(SKEW_CODES):
        lines.append(f"hybrid_q {skew} {pair(parameters['hybrid_q'][skew])}")
    for cell in ("cell_i", "cell_q"):
        for sign in (0, 1):
            for code in range(CELL_CODES):
                lines.append(f"{cell} {sign} {code} {pair(parameters[cell][sign][code])}")
    for code in range(TRIM_CODES):
        lines.append(f"trim {code} {pair(parameters['trim'][code])}")
    for name in ("detector_gain", "detector_offset", "comparator_offset"):
        lines.append(f"{name} {parameters[name]:.9e}")
    if parameters.get("comparator_offset_order2") is not None:
        lines.append(f"comparator_offset_order2 {parameters['comparator_offset_order2']:.9e}")
    if parameters.get("detector_range") is not None:
        low, high = parameters["detector_range"]
        lines.append(f"detector_range {low:.9e} {high:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


# DETECTION PATH

# B's amplitude over A's in each decision of bench/model_detector.sp.
DETECTOR_STEP = 1.017419
DETECTOR_CASES = ("up", "down", "high", "off")
DETECTOR_RATIOS = {"up": DETECTOR_STEP, "down": 1 / DETECTOR_STEP, "high": 2.0, "off": 0.0}


class Detection(NamedTuple):
    gain: float          # held change per V^2 of output amplitude squared
    zero: float          # level that state A holds
    range_low: float     # held B less the zero, as far as it reaches
    range_high: float


def detector_transfer(held, level):
    """The model's detector from the held caps of model_detector.sp at an output amplitude of level volts.

    held maps zero_CASE (cap A) and held_CASE (cap B) to volts for every case. The gain is the secant
    through the steps 0.15 dB up and down, so the transfer's curvature about the zero cancels.
    """
    names = [f"{kind}_{case}" for case in DETECTOR_CASES for kind in ("zero", "held")]
    missing = [name for name in names if name not in held or not np.isfinite(held[name])]
    if missing:
        raise MeasureError(f"the detector run gave no {', '.join(missing)}")
    if not level > 0:
        raise MeasureError(f"the detector's output level must be positive, not {level}")
    change = {case: held[f"held_{case}"] - held[f"zero_{case}"] for case in DETECTOR_CASES}
    power = {case: (level * DETECTOR_RATIOS[case]) ** 2 - level ** 2 for case in DETECTOR_CASES}
    gain = (change["up"] - change["down"]) / (power["up"] - power["down"])
    if not gain > 0:
        raise MeasureError(f"the held B does not rise with the tone (gain {gain:.4g} V/V^2)")
    if not change["off"] < 0 < change["high"]:
        raise MeasureError("the detector's range does not hold its zero")
    zero = float(np.mean([held[f"zero_{case}"] for case in DETECTOR_CASES]))
    return Detection(float(gain), zero, float(change["off"]), float(change["high"]))


def comparator_offsets(decisions, start, step):
    """Each order's offset as the model adds it, from the decisions of a ramp of A - B.

    decisions holds (order 1, order 2) for each ramp step from start upward. Order 1 reads 1 above its
    trip and order 2 below its own, and the model's offset of order 1 is its trip negated, while that
    of order 2 is its trip. A trip outside the ramp fails.
    """
    if len(decisions) < 2 or any(len(pair) != 2 or not set(pair) <= {0, 1} for pair in decisions):
        raise MeasureError("the comparator decisions must be pairs of 0 and 1 over two or more ramp steps")
    count = len(decisions)
    ones_order1 = sum(pair[0] for pair in decisions)
    ones_order2 = sum(pair[1] for pair in decisions)
    if ones_order1 in (0, count) or ones_order2 in (0, count):
        raise MeasureError("a comparator order trips outside the ramp")
    trip_order1 = start + step * (count - ones_order1) - step / 2
    trip_order2 = start + step * ones_order2 - step / 2
    return -trip_order1, trip_order2


def quadrature_deg(hybrid_i, hybrid_q):
    """The model's hybrid term as the Q port's phase against the I port's, unwrapped over the skew codes."""
    ratio = np.asarray(hybrid_q, dtype=complex) / np.asarray(hybrid_i, dtype=complex)
    if ratio.ndim != 1 or ratio.size < 2 or not np.all(np.isfinite(ratio)):
        raise MeasureError("the quadrature needs finite balun outputs at two or more skew codes")
    return np.degrees(np.unwrap(np.angle(ratio)))


def skew_steps_deg(hybrid_i, hybrid_q):
    """Each code's step of the quadrature, signed so that the range from the first code to the last is positive.

    A step against the range (a bank unit that never switches, or a bit's units swapped) reads negative.
    """
    quadrature = quadrature_deg(hybrid_i, hybrid_q)
    span = quadrature[-1] - quadrature[0]
    if span == 0:
        raise MeasureError("the skew codes do not move the quadrature")
    return np.diff(quadrature) * np.sign(span)
