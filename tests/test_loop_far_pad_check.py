"""scripts/loop_far_pad_check.py's comparison: known answers on made-up levels; bad input
refused."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import loop_far_pad_check as lfc  # noqa: E402

BITS = np.array([0, 1, 1, 0, 1, 0, 0, 1, 0, 1])
REF = np.where(BITS == 1, 0.56, 0.45) + 0.001 * np.arange(BITS.size)


def test_a_model_2_mv_low_with_one_0_higher():
    lv = REF - 0.002
    lv[6] += 0.010                      # bit 6, a 0: 8 mV above the reference there
    out = lfc.compare(lv, REF, BITS)
    assert out["ref_low1"] == pytest.approx(0.561) and out["ref_high0"] == pytest.approx(0.458)
    assert out["low1_err"] == pytest.approx(-0.002)
    # the model's highest 0 is bit 6's (0.464), the reference's bit 8's (0.458)
    assert out["high0_err"] == pytest.approx(0.464 - 0.458)
    assert out["mean_err"] == pytest.approx(-0.002 + 0.010 / BITS.size)
    assert out["max_err"] == pytest.approx(0.008)


def test_the_sign_is_the_models_less_the_references():
    out = lfc.compare(REF + 0.003, REF, BITS)
    assert out["mean_err"] == pytest.approx(0.003)
    assert out["low1_err"] == pytest.approx(0.003) and out["high0_err"] == pytest.approx(0.003)


def test_read_at_instants():
    t = np.linspace(0.0, 1e-9, 11)
    assert lfc.at_instants(t, 2 * t / 1e-9, [0.25e-9, 0.5e-9]) == pytest.approx([0.5, 1.0])
    with pytest.raises(ValueError, match="outside"):
        lfc.at_instants(t, t, [1.1e-9])


def test_bad_input_fails():
    with pytest.raises(ValueError, match="one per"):
        lfc.compare(REF[:-1], REF, BITS)
    with pytest.raises(ValueError, match="finite"):
        lfc.compare(np.where(BITS == 1, np.nan, REF), REF, BITS)
    with pytest.raises(ValueError, match="both present"):
        lfc.compare(REF, REF, np.ones_like(BITS))
    with pytest.raises(ValueError, match="both present"):
        lfc.compare(REF, REF, BITS * 2)
