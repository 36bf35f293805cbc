"""Figures of the chain's 64-state AC run, printed as name = value."""

import numpy as np

import measure


def state_gains(path, count):
    blocks = measure.read_wrdata(path, 3, blocks=count)
    return np.array([measure.complex_columns(block)[1][0][0] for block in blocks])


def main(folder):
    gains = state_gains(folder / "chain_states.txt", measure.STATES)
    phases = np.degrees(np.angle(gains))
    gains_db = 20 * np.log10(abs(gains))
    print(f"states_in_order = {measure.states_in_order(phases)}")
    print(f"rms_phase_error_uncal_deg = {measure.rms_phase_error(phases):.4f}")
    print(f"rms_gain_error_uncal_db = {measure.rms_gain_error(gains_db):.4f}")
    print(f"iq_imbalance_uncal_db = {measure.iq_imbalance_db(gains[[0, 16, 32, 48]]):.4f}")
    print(f"s21_mean_db = {gains_db.mean():.3f}")
    worst = int(np.argmax(abs(measure.phase_errors(phases))))
    print(f"worst_phase_state = {worst}")

    idle = state_gains(folder / "chain_idle_sign.txt", 2)
    print(f"s21_state0_qsign0_db = {measure.db(idle[0]):.4f}")
    print(f"s21_state0_qsign1_db = {measure.db(idle[1]):.4f}")


if __name__ == "__main__":
    measure.run_script("chain_ac", main)
