import os
import re
import resource
from pathlib import Path

import numpy as np

import calibration
import measure
import model_fit
import spice_run
import state_table

ROOT = Path(__file__).resolve().parents[1]
WORD_BITS = 16
TRIM_CODES, SKEW_CODES = model_fit.TRIM_CODES, model_fit.SKEW_CODES
FIGURES = ("cal_cycles", "cal_done", "cal_fail", "trim_after_amplitude", "skew_after_skew",
           "trim_after_refinement", "gain_trim", "skew_trim", "end_ns")
WAVE = ("cmp_out", "cmp_clk", "cmp_swap", "hold_a", "cal_busy", "cal_done", "cal_fail", "vdet",
        "ca1", "cb1", "ca2", "cb2", "pre_p", "pre_n", "word_i", "word_q")
NUMBER = r"([-+0-9.eE]+)"


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Only make cal-loop sets CAL_LOOP_TONE_DB (dB from the chain's level, or "off") and CAL_LOOP_OFFSET_MV.
def tone_scale(setting):
    """Amplitude factor of the tone from CAL_LOOP_TONE_DB: 1 when unset, 0 for "off"."""
    if setting is None or setting.strip() == "":
        return 1.0
    if setting.strip().lower() == "off":
        return 0.0
    try:
        level_db = float(setting)
    except ValueError:
        raise measure.MeasureError(f"CAL_LOOP_TONE_DB must be a number of dB or 'off', not '{setting}'") from None
    if not np.isfinite(level_db):
        raise measure.MeasureError(f"CAL_LOOP_TONE_DB is not finite: '{setting}'")
    return float(10 ** (level_db / 20))


def offset_volts(setting):
    if setting is None or setting.strip() == "":
        return 0.0
    try:
        value = float(setting)
    except ValueError:
        raise measure.MeasureError(f"CAL_LOOP_OFFSET_MV must be a number of mV, not '{setting}'") from None
    if not np.isfinite(value):
        raise measure.MeasureError(f"CAL_LOOP_OFFSET_MV is not finite: '{setting}'")
    return value / 1000


# WORDS

def encode_words(phasors, bits=WORD_BITS):
    """Signed words of the real and imaginary parts, and the step in volts that one unit stands for.

    The largest part takes the largest positive word. With no signal every word is 0 and the step is 1.
    """
    values = np.asarray(phasors, dtype=complex)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("the VM output table is empty or not finite")
    top = 2 ** (bits - 1) - 1
    largest = max(np.max(np.abs(values.real)), np.max(np.abs(values.imag)))
    step = largest / top if largest > 0 else 1.0
    real = np.rint(values.real / step).astype(int)
    imaginary = np.rint(values.imag / step).astype(int)
    return step, real, imaginary


def twos_complement(value, bits=WORD_BITS):
    if not -2 ** (bits - 1) <= value < 2 ** (bits - 1):
        raise measure.MeasureError(f"{value} does not fit a signed word of {bits} bits")
    return value & (2 ** bits - 1)


def word_value(word, bits=WORD_BITS):
    """The signed value of a two's complement word, as the deck's B-source sums its bits."""
    return word - 2 ** bits if word >> (bits - 1) & 1 else word


def table_address(state, trim, skew):
    return (state * TRIM_CODES + trim) * SKEW_CODES + skew


def vm_table(parameters, decoder, tone):
    """The model's VM output for every state, gain_trim and skew_trim, in table order."""
    codes = [(entry["i_sign"], entry["i_code"], entry["q_sign"], entry["q_code"]) for entry in decoder]
    if len(codes) != measure.STATES:
        raise measure.MeasureError(f"the decoder table has {len(codes)} states, expected {measure.STATES}")
    table = np.zeros(measure.STATES * TRIM_CODES * SKEW_CODES, dtype=complex)
    for state, entry in enumerate(codes):
        for trim in range(TRIM_CODES):
            for skew in range(SKEW_CODES):
                gain = model_fit.model_gain(parameters, entry, trim, skew) / parameters["vga"]
                table[table_address(state, trim, skew)] = tone * gain
    return table


def write_words(path, real, imaginary):
    lines = [f"{twos_complement(int(q)) << WORD_BITS | twos_complement(int(i)):08x}" for i, q in zip(real, imaginary)]
    Path(path).write_text("\n".join(lines) + "\n")


# RESULTS

def loop_figures(log):
    """The figures that the co-simulated ctrl prints when cal_done or cal_fail rises."""
    found = {}
    for name, value in re.findall(rf"^loop_(\w+) = {NUMBER}\s*$", log, re.M):
        if name in found:
            raise measure.MeasureError(f"the loop printed {name} twice")
        found[name] = float(value)
    if not found:
        raise measure.MeasureError("the loop ended in neither cal_done nor cal_fail")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise measure.MeasureError(f"the loop did not print {', '.join(missing)}")
    if found["cal_done"] + found["cal_fail"] != 1:
        raise measure.MeasureError("the loop printed cal_done and cal_fail both set or both clear")
    return found


def code_distance(loop, model):
    return max(abs(int(loop["gain_trim"]) - int(model["gain_trim"])), abs(int(loop["skew_trim"]) - int(model["skew_trim"])))


def order1_edges(time, clock, swap, vdd):
    """Times of the rising cmp_clk edges with cmp_swap low, the order-1 comparisons."""
    high = clock > vdd / 2
    rising = np.flatnonzero(~high[:-1] & high[1:]) + 1
    return [time[index] for index in rising if swap[index] < vdd / 2]


def held_before(time, values, edges, lead_s=0.2e-9):
    return [float(np.interp(edge - lead_s, time, values)) for edge in edges]


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    scale = tone_scale(os.environ.get("CAL_LOOP_TONE_DB"))
    offset = offset_volts(os.environ.get("CAL_LOOP_OFFSET_MV"))
    tone = calibration.TONE_V * scale
    start = child_cpu_s()

    # MODEL FROM THIS RUN'S CHAIN AND DETECTION PATH
    # The fit is the calibration bench's own, so the model-only FSM here is the one that CI's
    # calibration rows judge.
    points = calibration.simulate(folder, "fit", model_fit.fit_points(calibration.NOMINAL_SKEW, calibration.REFINE_SKEWS))
    detector, (offset_order1, offset_order2) = calibration.detection(folder, points)
    parameters = model_fit.fit(points, tone, detector.gain, detector.zero, offset_order1,
                               detector_range=(detector.range_low, detector.range_high),
                               comparator_offset_order2=offset_order2)
    parameters_file = folder / "model_parameters.txt"
    model_fit.write(parameters, parameters_file, "fitted by bench/cal_loop.py from this run's transistor points")
    model, _ = calibration.run_fsm(folder, parameters_file)
    fitted = child_cpu_s()

    # WORDS AND DRIVE
    decoder = state_table.read_table(ROOT / "build/gen/state_table.csv")
    step, real, imaginary = encode_words(vm_table(parameters, decoder, tone))
    write_words(folder / "cal_loop_words.hex", real, imaginary)
    path = spice_run.body_of(ROOT / "bench/cal_loop.sp").split("\n")
    path = "\n".join(line for line in path if line.startswith(".include") and "cal_loop_path" in line)
    if not path:
        raise spice_run.SimulationError("bench/cal_loop.sp does not include the detection path")
    drive_deck = "\n".join([
        f".param offset={offset:.6g}",
        path,
        f"vcal_busy cal_busy 0 {vdd}",
        "vhold_a hold_a 0 0", "vhold_b hold_b 0 0", "vcmp_swap cmp_swap 0 0", "vcmp_clk cmp_clk 0 0",
        f"vsp srcp_tone 0 {vdd - 0.3:.6g}", f"vsn srcn_tone 0 {vdd - 0.3:.6g}",
        ".control", "op", "ac lin 1 2.45e9 2.45e9", "let drive_gain = mag(v(vinp) - v(vinn))", "print drive_gain", ".endc"])
    log = spice_run.run(folder, "cal_loop_drive", drive_deck)
    gains = re.findall(rf"^drive_gain\s*=\s*{NUMBER}\s*$", log, re.M)
    if len(gains) != 1 or not 0 < float(gains[0]) < 10:
        raise spice_run.SimulationError(f"cal_loop_drive printed no usable drive gain: {gains}")
    drive = 1 / float(gains[0])

    # LOOP
    body = spice_run.body_of(ROOT / "bench/cal_loop.sp")
    body, count = re.subn(r"^\.param drive=\S+ lsb=\S+ offset=\S+$",
                          f".param drive={drive:.9g} lsb={step:.9g} offset={offset:.6g}", body, flags=re.M)
    if count != 1:
        raise spice_run.SimulationError("bench/cal_loop.sp has no .param line for drive, lsb and offset")
    (folder / "cal_loop_wave.txt").unlink(missing_ok=True)
    log = spice_run.run(folder, "cal_loop", body)
    loop = loop_figures(log)
    finished = child_cpu_s()

    (wave,) = measure.read_wrdata(folder / "cal_loop_wave.txt", 1 + len(WAVE), blocks=1)
    columns = {name: wave[:, 1 + index] for index, name in enumerate(WAVE)}
    time = wave[:, 0]
    for flag in ("cal_done", "cal_fail"):
        if (columns[flag][-1] > vdd / 2) != bool(loop[flag]):
            raise measure.MeasureError(f"{flag} at the end of the transient differs from ctrl's own report")
    edges = order1_edges(time, columns["cmp_clk"], columns["cmp_swap"], vdd)
    if not edges:
        raise measure.MeasureError("the transient holds no order-1 comparison")
    held = held_before(time, columns["ca1"] - columns["cb1"], edges)
    presented = held_before(time, columns["pre_p"] - columns["pre_n"], edges)

    # FIGURES
    for name in ("gain_trim", "skew_trim", "trim_after_amplitude", "skew_after_skew", "trim_after_refinement",
                 "cal_done", "cal_fail", "cal_cycles"):
        print(f"{name} = {loop[name]:.0f}")
    for name in ("gain_trim", "skew_trim", "trim_after_amplitude", "skew_after_skew", "trim_after_refinement",
                 "cal_done", "cal_fail", "cal_cycles"):
        print(f"model_{name} = {model[name]:.0f}")
    print(f"code_distance = {code_distance(loop, model)}")
    print(f"decisions = {len(edges)}")
    print(f"last_held_mv = {1000 * held[-1]:.3f}")
    print(f"last_presented_mv = {1000 * presented[-1]:.3f}")
    if len(held) > 1:
        print(f"check_held_mv = {1000 * held[1]:.3f}")
    # Offsets as cmp_offset prints them, the model's negated
    print(f"comparator_offset_mv = {-1000 * offset_order1:.3f}")
    print(f"comparator_offset_order2_mv = {-1000 * offset_order2:.3f}")
    print(f"tone_scale = {scale:.4f}")
    print(f"offset_moved_mv = {1000 * offset:.3f}")
    print(f"word_step_uv = {1e6 * step:.4f}")
    print(f"fit_cpu_s = {fitted - start:.1f}")
    print(f"loop_cpu_s = {finished - fitted:.1f}")


if __name__ == "__main__":
    measure.run_script("cal_loop", main, (spice_run.SimulationError,))
