"""Tests of the real-number model's loop in Icarus"""

import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ftr_params  # noqa: E402
import model  # noqa: E402

STEP_S = 1e-9


def equation_bandwidth(a0, beta, loop):
    """-3 dB frequency of the model's loop equation, moved as the bilinear transform at STEP_S moves it."""
    freq = np.logspace(5, 9, 4001)
    gain = ftr_params.loop_gain(freq, a0 * beta, loop)
    continuous = ftr_params.bandwidth(freq, gain / (1 + gain))
    return math.atan(math.pi * STEP_S * continuous) / (math.pi * STEP_S)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")
@pytest.mark.parametrize("loop", [
    (2435.0, 67.9e6, 0.434, -466e6),
    (2500.0, 60.0e6, 0.7, 90e6),
    (2500.0, 1e12, 1e-4, 1e15),
])
def test_model_bandwidth_is_that_of_its_equation(tmp_path, loop):
    # the last loop is two poles, at 2.5 kHz and 100 MHz
    a0, beta = 18000.0, 1 / 3
    parameters = {"a0": a0, "p1_hz": loop[0], "pair_hz": loop[1], "pair_q": loop[2], "zero_hz": loop[3],
                  "beta": beta, "gain": 2.0}
    parameter_file = str(tmp_path / "params.txt")
    ftr_params.write_parameters(parameter_file, parameters)
    settings = {"dir": str(tmp_path), "root": ROOT}
    found, _ = model.model_ac(settings, parameter_file, "")
    assert found == pytest.approx(equation_bandwidth(a0, beta, loop), rel=2e-3)
