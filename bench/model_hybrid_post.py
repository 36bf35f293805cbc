"""The model's hybrid term over the skew codes, from the model_hybrid deck."""

from pathlib import Path

import measure
import model_fit


def main(folder):
    blocks = measure.read_wrdata(Path(folder) / "model_hybrid.txt", 5, blocks=model_fit.SKEW_CODES)
    hybrid_i, hybrid_q = [], []
    for block in blocks:
        bal_i, bal_q = measure.complex_columns(block)[1]
        hybrid_i.append(bal_i[0])
        hybrid_q.append(bal_q[0])
    steps = model_fit.skew_steps_deg(hybrid_i, hybrid_q)
    quadrature = model_fit.quadrature_deg(hybrid_i, hybrid_q)
    print(f"quadrature_range_deg = {abs(quadrature[-1] - quadrature[0]):.3f}")
    print(f"skew_step_min_deg = {steps.min():.3f}")
    print(f"skew_step_max_deg = {steps.max():.3f}")


if __name__ == "__main__":
    measure.run_script("model_hybrid", main)
