"""Synthetic parameter sets for the real-number model, with a chosen I/Q balance and skew balance."""

import argparse
import cmath
import math
import sys

TRIM_CODES, SKEW_CODES, CELL_CODES = 32, 8, 32
NOMINAL_TRIM = 16

PRESETS = {
    "tt": dict(gain_balance=16.3, skew_balance=3.2, skew_step_deg=2.1, vga=2.2, detector_gain=15.0),
    "ss_hot": dict(gain_balance=13.6, skew_balance=1.4, skew_step_deg=2.5, vga=1.15, detector_gain=40.0),
    "ff_cold": dict(gain_balance=18.7, skew_balance=5.8, skew_step_deg=1.6, vga=2.9, detector_gain=17.0),
}

DEFAULTS = dict(
    gain_balance=16.0,
    skew_balance=3.5,
    skew_step_deg=2.1,
    vga=2.2,
    vga_phase_deg=-40.0,
    hybrid=0.7,
    hybrid_phase_deg=-65.0,
    cell=0.9,
    feedthrough=0.03,
    trim_step_db=0.1,
    trim_phase_deg=0.05,
    bank_db=0.05,
    tone=0.1,
    detector_gain=15.0,
    detector_offset=0.45,
    comparator_offset_mv=0.8,
    comparator_offset_codes=None,
    detector_noise_mv=None,
    comparator_noise_mv=None,
    noise_seed=None,
    tone_decisions=None,
)


def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


def cell(sign, code, gain, feedthrough):
    """Ideal cell: linear in the code, its sign from the quad, and a quadrature feedthrough at code 0."""
    polarity = -1 if sign else 1
    if code == 0:
        return polarity * 1j * feedthrough * gain
    return polarity * gain * code / (CELL_CODES - 1)


def trim(code, step_db, phase_deg):
    return polar(10 ** (step_db * (code - NOMINAL_TRIM) / 20), phase_deg * (code - NOMINAL_TRIM))


def hybrid_q(code, values):
    """Q port: 90 degrees ahead of I, its error falling by one step a code and its amplitude by the bank's loss.

    The I/Q ratio is chosen so that the amplitudes balance at the trim gain_balance when the skew
    code sits at skew_balance.
    """
    error_deg = -values["skew_step_deg"] * (code - values["skew_balance"])
    loss_db = -values["bank_db"] * (code - values["skew_balance"])
    balance_db = values["trim_step_db"] * (values["gain_balance"] - NOMINAL_TRIM)
    magnitude = values["hybrid"] * 10 ** ((loss_db + balance_db) / 20)
    return polar(magnitude, values["hybrid_phase_deg"] + 90 + error_deg)


def held_per_skew_code(values):
    """Change of vdet(state 8) - vdet(state 24) for one skew code at the skew balance, in volts."""
    low = math.floor(values["skew_balance"])
    low = min(max(low, 0), SKEW_CODES - 2)
    hybrid_i = polar(values["hybrid"], values["hybrid_phase_deg"])
    gain = trim(NOMINAL_TRIM, values["trim_step_db"], values["trim_phase_deg"])
    a = cell(0, 22, values["cell"], values["feedthrough"])
    vga = polar(values["vga"], values["vga_phase_deg"])

    def difference(code):
        q = hybrid_q(code, values)
        state_45 = vga * (gain * a * hybrid_i + a * q)
        state_135 = vga * (-gain * a * hybrid_i + a * q)
        power = abs(values["tone"] * state_45) ** 2 - abs(values["tone"] * state_135) ** 2
        return values["detector_gain"] * power

    return abs(difference(low + 1) - difference(low))


def lines(values):
    out = [f"tone {values['tone']:.6g}"]
    vga = polar(values["vga"], values["vga_phase_deg"])
    out.append(f"vga {vga.real:.9g} {vga.imag:.9g}")
    hybrid_i = polar(values["hybrid"], values["hybrid_phase_deg"])
    for code in range(SKEW_CODES):
        out.append(f"hybrid_i {code} {hybrid_i.real:.9g} {hybrid_i.imag:.9g}")
    for code in range(SKEW_CODES):
        q = hybrid_q(code, values)
        out.append(f"hybrid_q {code} {q.real:.9g} {q.imag:.9g}")
    for name in ("cell_i", "cell_q"):
        for sign in (0, 1):
            for code in range(CELL_CODES):
                a = cell(sign, code, values["cell"], values["feedthrough"])
                out.append(f"{name} {sign} {code} {a.real:.9g} {a.imag:.9g}")
    for code in range(TRIM_CODES):
        t = trim(code, values["trim_step_db"], values["trim_phase_deg"])
        out.append(f"trim {code} {t.real:.9g} {t.imag:.9g}")
    out.append(f"detector_gain {values['detector_gain']:.9g}")
    out.append(f"detector_offset {values['detector_offset']:.9g}")
    if values["comparator_offset_codes"] is not None:
        offset = values["comparator_offset_codes"] * held_per_skew_code(values)
    else:
        offset = values["comparator_offset_mv"] * 1e-3
    out.append(f"comparator_offset {offset:.9g}")

    # noise and tone loss, written only when asked for
    for name in ("detector_noise", "comparator_noise"):
        if values[name + "_mv"] is not None:
            out.append(f"{name} {values[name + '_mv'] * 1e-3:.9g}")
    for name in ("noise_seed", "tone_decisions"):
        if values[name] is not None:
            out.append(f"{name} {int(values[name])}")
    return out


def parse(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--preset", choices=sorted(PRESETS))
    for key, value in DEFAULTS.items():
        parser.add_argument("--" + key.replace("_", "-"), type=float, default=None)
    parser.add_argument("output")
    return parser.parse_args(arguments)


def main(arguments):
    options = parse(arguments)
    values = dict(DEFAULTS)
    if options.preset:
        values.update(PRESETS[options.preset])
    for key in DEFAULTS:
        given = getattr(options, key)
        if given is not None:
            values[key] = given
    header = "# generated by model/synthetic_params.py " + " ".join(arguments[:-1]) + "\n"
    with open(options.output, "w") as file:
        file.write(header + "\n".join(lines(values)) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
