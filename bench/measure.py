"""Phase, gain and S-parameter figures of kaibeam-rotator from ngspice output."""

import math
from pathlib import Path

import numpy as np

STATES = 64
STEP_DEG = 360.0 / STATES
BAND_HZ = (2.3e9, 2.5e9)
CENTRE_HZ = 2.45e9


class MeasureError(Exception):
    """Raised when an input is missing, garbled or cannot give the figure."""


# READING NGSPICE OUTPUT

def read_wrdata(path, columns, blocks=None):
    """Rows of numbers from a wrdata file, one block for each header line.

    Each data row must hold exactly `columns` numbers. Returns a list of blocks, each a 2-D array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found, current = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if current is not None and not current:
                raise MeasureError(f"{path}:{number}: a header follows a header with no data") from None
            if any(word[0].isdigit() or word[0] in "+-." for word in words):
                raise MeasureError(f"{path}:{number}: unreadable row '{line.strip()}'") from None
            current = []
            found.append(current)
            continue
        if current is None:
            raise MeasureError(f"{path}:{number}: data before any header")
        if len(values) != columns or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected {columns} finite numbers, read '{line.strip()}'")
        current.append(values)
    if not found or not found[-1]:
        raise MeasureError(f"{path}: no data")
    if blocks is not None and len(found) != blocks:
        raise MeasureError(f"{path}: expected {blocks} blocks, read {len(found)}")
    return [np.array(block) for block in found]


def complex_columns(block):
    """Frequency and the complex vectors of a wrdata block written with wr_singlescale."""
    if block.shape[1] % 2 != 1:
        raise MeasureError("a complex block has a frequency column and pairs of real and imaginary parts")
    frequency = block[:, 0]
    pairs = block[:, 1:]
    return frequency, [pairs[:, 2 * index] + 1j * pairs[:, 2 * index + 1] for index in range(pairs.shape[1] // 2)]


# PHASE STATES

def wrap_deg(angle):
    """Angle folded into (-180, 180]."""
    folded = np.mod(np.asarray(angle, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(folded == -180.0, 180.0, folded)


def _phases(values):
    phases = np.asarray(values, dtype=float)
    if phases.shape != (STATES,) or not np.all(np.isfinite(phases)):
        raise MeasureError(f"expected {STATES} finite phases, got shape {phases.shape}")
    return phases


def step_advances(phase_deg):
    """Phase advance of each of the 64 steps, state 63 to 0 included, each taken as the nearest turn."""
    phases = _phases(phase_deg)
    return wrap_deg(np.roll(phases, -1) - phases)


def states_in_order(phase_deg):
    """Number of steps whose unwrapped advance lies between 0.5 and 1.5 nominal steps."""
    advances = step_advances(phase_deg)
    return int(np.count_nonzero((advances >= 0.5 * STEP_DEG) & (advances <= 1.5 * STEP_DEG)))


def step_extremes(phase_deg):
    """Smallest and largest phase advance of the 64 steps, in degrees."""
    advances = step_advances(phase_deg)
    return float(advances.min()), float(advances.max())


def unwrapped_phase(phase_deg):
    """Phase of each state unwrapped step by step against state 0."""
    phases = _phases(phase_deg)
    advances = wrap_deg(np.diff(phases))
    return np.concatenate(([0.0], np.cumsum(advances)))


def phase_errors(phase_deg):
    """Error of each state against k x 5.625 degrees, with the mean offset removed."""
    error = unwrapped_phase(phase_deg) - STEP_DEG * np.arange(STATES)
    return error - error.mean()


def rms_phase_error(phase_deg):
    return float(np.sqrt(np.mean(phase_errors(phase_deg) ** 2)))


def state_error_differences(reference_deg, other_deg):
    """Largest and RMS difference of the 64 states' phase errors, each set with its own mean offset removed."""
    difference = phase_errors(other_deg) - phase_errors(reference_deg)
    return float(np.max(np.abs(difference))), float(np.sqrt(np.mean(difference ** 2)))


def rms_gain_error(gain_db):
    gains = np.asarray(gain_db, dtype=float)
    if gains.shape != (STATES,) or not np.all(np.isfinite(gains)):
        raise MeasureError(f"expected {STATES} finite gains, got shape {gains.shape}")
    return float(np.sqrt(np.mean((gains - gains.mean()) ** 2)))


def cell_gains(gain):
    """g_I and g_Q from the complex gains of states 0, 16, 32 and 48; the sign difference removes feedthrough."""
    values = np.asarray(gain, dtype=complex)
    if values.shape != (4,) or not np.all(np.isfinite(values)):
        raise MeasureError("cell gains need the complex gains of states 0, 16, 32 and 48")
    g_i = abs(values[0] - values[2]) / 2
    g_q = abs(values[1] - values[3]) / 2
    if g_i == 0 or g_q == 0:
        raise MeasureError("a cell has no gain")
    return g_i, g_q


def iq_imbalance_db(gain):
    g_i, g_q = cell_gains(gain)
    return abs(20 * math.log10(g_i / g_q))


# TRIM BALANCE

def balance_code(compared_db):
    """Fractional trim code at which the compared amplitude difference crosses zero.

    The difference is taken as linear between neighbouring codes, and beyond the ends along the
    nearest two, so a balance outside the range reads as a code below 0 or above the last one.
    """
    values = np.asarray(compared_db, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a balance needs finite differences at two or more codes")
    signs = np.sign(values)
    if signs[0] == 0 or signs[-1] == 0 or signs[0] != signs[-1]:
        for index in range(values.size - 1):
            if values[index] == 0:
                return float(index)
            if signs[index] != signs[index + 1]:
                return float(index + values[index] / (values[index] - values[index + 1]))
        return float(values.size - 1)
    if abs(values[0]) < abs(values[-1]):
        first, second = 0, 1
    else:
        first, second = values.size - 2, values.size - 1
    slope = values[second] - values[first]
    if slope == 0:
        raise MeasureError("the compared difference does not move with the code")
    return float(first - values[first] / slope)


def margin_codes(code, codes):
    """Distance of a code to the nearer end of a range of `codes` codes."""
    return float(min(code, codes - 1 - code))


# S-PARAMETERS

def one_port(frequency_hz, values):
    import skrf

    frequency = np.asarray(frequency_hz, dtype=float)
    data = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or data.shape != frequency.shape or frequency.size == 0:
        raise MeasureError("S-parameters need one complex value for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(data))):
        raise MeasureError("S-parameters hold a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=data.reshape(-1, 1, 1), z0=50)


def worst_in_band_db(frequency_hz, values, band=BAND_HZ):
    """Largest |S| in dB over the band, from a one-port network."""
    network = one_port(frequency_hz, values)
    inside = (network.f >= band[0] * (1 - 1e-9)) & (network.f <= band[1] * (1 + 1e-9))
    if not inside.any() or network.f[inside].min() > band[0] * 1.001 or network.f[inside].max() < band[1] * 0.999:
        raise MeasureError(f"the sweep does not span {band[0]:g} to {band[1]:g} Hz")
    return float(network.s_db[inside, 0, 0].max())


def at_frequency(frequency_hz, values, frequency=CENTRE_HZ):
    """Complex value at one frequency, which the sweep must hold."""
    network = one_port(frequency_hz, values)
    index = int(np.argmin(abs(network.f - frequency)))
    if abs(network.f[index] - frequency) > frequency * 1e-6:
        raise MeasureError(f"the sweep has no point at {frequency:g} Hz")
    return complex(network.s[index, 0, 0])


def db(value):
    return 20 * math.log10(abs(value))


def phase_deg(value):
    return math.degrees(np.angle(value))


# TRANSIENT TONES

def tone_phasor(time_s, values, frequency=CENTRE_HZ, trend=False):
    """Complex amplitude of the tone at `frequency` in a record, by least squares with an offset.

    With trend, the fit also takes a straight line, so a settling DC level does not leak into the tone.
    """
    time = np.asarray(time_s, dtype=float)
    data = np.asarray(values, dtype=float)
    if time.ndim != 1 or data.shape != time.shape or time.size < 8:
        raise MeasureError("a tone fit needs matching time and value records of 8 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(data))) or np.any(np.diff(time) <= 0):
        raise MeasureError("a tone fit needs finite values at rising times")
    if (time[-1] - time[0]) * frequency < 2:
        raise MeasureError("a tone fit needs at least two periods")
    omega = 2 * math.pi * frequency
    columns = [np.cos(omega * time), np.sin(omega * time), np.ones_like(time)]
    if trend:
        columns.append(time - time.mean())
    (cosine, sine, *_), *_ = np.linalg.lstsq(np.column_stack(columns), data, rcond=None)
    return complex(cosine, -sine)


def compression_point(levels_dbm, gains_db, drop_db=1.0):
    """Input level where the gain has fallen drop_db below its value at the lowest level, or None."""
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise MeasureError("compression needs gains at two or more rising levels")
    if not np.all(np.isfinite(gains)):
        raise MeasureError("compression needs finite gains")
    fall = gains[0] - gains
    for index in range(1, levels.size):
        if fall[index] >= drop_db:
            share = (drop_db - fall[index - 1]) / (fall[index] - fall[index - 1])
            return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))
    return None



def difference_noise(frequency_hz, density, delay_s, points=200001):
    """RMS of x(t) - x(t - delay) for a noise of one-sided density (V/sqrt(Hz)) given at rising frequencies.

    The difference weights the power density by 2 (1 - cos(2 pi f delay)). The density is interpolated
    in log-log on a linear grid fine enough for that weight, up to the last frequency given.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    values = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 2:
        raise MeasureError("difference noise needs densities at two or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasureError("difference noise needs finite frequencies and densities")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(values < 0):
        raise MeasureError("difference noise needs positive rising frequencies and densities of at least 0")
    if delay_s <= 0:
        raise MeasureError("difference noise needs a positive delay")
    grid = np.linspace(0, frequency[-1], points)
    floor = np.log(np.maximum(values, 1e-30))
    level = np.exp(np.interp(np.log(np.maximum(grid, frequency[0])), np.log(frequency), floor))
    weight = 2 * (1 - np.cos(2 * np.pi * grid * delay_s))
    power = level**2 * weight
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid))))


# SCRIPT ENTRY

def run_script(name, main, errors=()):
    """Runs a bench script on its run folder; an unreadable input or a failed run exits non-zero."""
    import os
    import sys

    folder = Path(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    try:
        main(folder)
    except (MeasureError, KeyError, *errors) as error:
        sys.exit(f"{name}: {error}")
