"""Phase step of the plant closed by the Python copy of the loop logic."""
from pathlib import Path

import numpy as np
import pytest

from model import linear, step
from model.blocks import Blocks

CASE = Path(__file__).parent / "cases" / "blocks_tt.json"


@pytest.mark.parametrize("phi", [-(1 << 20) + 1, -314573, 0, 123457, (1 << 20) - 1])
def test_code_is_k_times_phi_plus_one_over_n(phi):
    k_steps, n_ratio = 2476.3, 16 + 314573 / 2 ** 20
    code = step.code_of(round(k_steps * 2 ** 16), round(2 ** 21 / n_ratio), phi)
    assert abs(code - k_steps * (phi / 2 ** 20 + 1) / n_ratio) <= 1


def test_code_clips_at_ten_bits():
    assert step.code_of(round(9000 * 2 ** 16), round(2 ** 21 / 12.8), (1 << 20) - 1) == 1023


@pytest.mark.parametrize("start", [50e-12, -50e-12])
def test_step_starts_on_pair_one_and_settles(start):
    blocks = Blocks.load(CASE)
    vctrl, _ = linear.lock_point(blocks, 9, (16 + 314573 / 2 ** 20) * blocks.fref)
    errors = step.phase_step(blocks, 9, 1, 16, vctrl, start, 80, 16, 314573, 4e-9 / 1.62e-12)
    assert errors.size == 80
    assert errors[1] == pytest.approx(start, abs=0.05e-12)
    # the loop answers in the right direction and the DTC's bow is what remains
    assert np.sign(errors[1] - errors[3]) == np.sign(start)
    assert abs(np.mean(errors[-30:])) < 8e-12
