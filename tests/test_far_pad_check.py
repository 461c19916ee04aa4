"""scripts/far_pad_check.py's comparison: known answers on made-up far pads; bad input refused."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import far_pad_check as fpc  # noqa: E402

T = np.arange(0, 2e-9, 1e-12)
BITS = np.array([0, 1, 1, 0, 1, 0, 0, 1, 0, 1])
INS = 0.4e-9 + 100e-12 * np.arange(BITS.size)
# a transistor far pad at 0.3 V for the 0s and 0.6 V for the 1s, each instant's level held 50 ps
V = 0.45 + 0.15 * np.interp(T, np.repeat(INS, 2) + np.tile([-25e-12, 25e-12], BITS.size),
                            np.repeat(2 * BITS - 1, 2))


def test_a_model_20_mv_low_with_one_1_lower_still():
    vm = V - 0.02
    k = np.argmin(np.abs(T - INS[4]))
    vm[k - 3:k + 4] -= 0.01                  # bit 4, a 1, another 10 mV low at its instant
    out = fpc.compare(T, V, T, vm, (0.3e-9, 1.5e-9), INS, BITS)
    assert out["far_low1"] == pytest.approx(0.60) and out["far_high0"] == pytest.approx(0.30)
    assert out["model_far_low1"] == pytest.approx(0.57)
    assert out["model_far_high0"] == pytest.approx(0.28)
    assert out["model_far_max1"] == pytest.approx(0.58)
    assert out["far_instant_max_err"] == pytest.approx(0.03)
    assert out["far_mean_err"] == pytest.approx(-0.0201, abs=2e-4)
    assert out["far_rms_err"] == pytest.approx(0.0201, abs=5e-4)


def test_the_model_read_on_its_own_grid():
    # the model on a 1.22 ps grid, shifted up by 5 mV: the same figures less 5 mV
    tg = np.arange(0, 2e-9, 1.2207e-12)
    vm = np.interp(tg, T, V) + 0.005
    out = fpc.compare(T, V, tg, vm, (0.3e-9, 1.5e-9), INS, BITS)
    assert out["far_mean_err"] == pytest.approx(0.005, abs=2e-4)
    assert out["model_far_min0"] - out["far_min0"] == pytest.approx(0.005, abs=1e-4)


def test_bad_input_fails(tmp_path):
    w = (0.3e-9, 1.5e-9)
    with pytest.raises(ValueError, match="window"):
        fpc.compare(T, V, T, V, (0.3e-9, 2.5e-9), INS, BITS)
    with pytest.raises(ValueError, match="finite"):
        fpc.compare(T, np.where(T > 1e-9, np.nan, V), T, V, w, INS, BITS)
    with pytest.raises(ValueError, match="one bit"):
        fpc.compare(T, V, T, V, w, INS, BITS[:-1])
    with pytest.raises(ValueError, match="one bit"):
        fpc.compare(T, V, T, V, w, INS, np.ones(BITS.size))
    with pytest.raises(ValueError, match="outside"):
        fpc.compare(T, V, T, V, w, INS + 1e-9, BITS)
    p = tmp_path / "far.txt"
    p.write_text("time v(far)\n0 0.7\n1e-12 0.7\n2e-12 x\n")
    with pytest.raises(ValueError, match="not numbers"):
        fpc.read_far(p)
    p.write_text("time v(far)\n0 0.7\n")
    with pytest.raises(ValueError, match="fewer than 2 rows"):
        fpc.read_far(p)
    with pytest.raises(ValueError, match="no far pad file"):
        fpc.read_far(tmp_path / "none.txt")
