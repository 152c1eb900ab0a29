import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure  # noqa: E402
import model_records  # noqa: E402


@pytest.mark.parametrize("lag", [0.3, -0.3])
def test_turn_fit_finds_lag_amplitude_and_a_residual(lag):
    angles = np.arange(0.9, 360, 1.8)
    full_scale = 0.4
    means = 0.98 * full_scale * np.sin(np.radians(angles - lag))
    means[50] += 0.004
    rows, found, amplitude = model_records.fit_turn(list(angles), list(means), full_scale)
    assert found == pytest.approx(lag, abs=0.01)
    assert amplitude == pytest.approx(0.98, abs=1e-3)
    worst = max(rows, key=lambda row: abs(row[3]))
    assert worst[0] == pytest.approx(angles[50])
    assert worst[3] == pytest.approx(1.0, abs=0.02)


def test_turn_fit_needs_periods():
    with pytest.raises(measure.MeasureError):
        model_records.fit_turn([1.0, 2.0], [0.1, 0.2], 0.4)
    with pytest.raises(measure.MeasureError):
        model_records.fit_turn(list(range(10)), list(range(9)), 0.4)


def test_rejection_is_the_ratio_in_db_with_a_floor():
    assert model_records.rejection_db(2.0, 2.0 / 500) == pytest.approx(20 * math.log10(500))
    assert model_records.rejection_db(2.0, 0.0) == model_records.FLOOR_DB
    assert model_records.rejection_db(2.0, 0.4) < model_records.rejection_db(2.0, 0.2)
    with pytest.raises(measure.MeasureError):
        model_records.rejection_db(0.0, 0.1)


def test_parameters_missing_or_garbled_fail(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("GM_A = 4e-6\nGM_B = 5.6e-6\nGM_C = 4e-6\nRT = 268000\nFP = 10500\nVOCM = 0.9\n")
    with pytest.raises(measure.MeasureError, match="VOS"):
        model_records.read_parameters(str(path))
    path.write_text(path.read_text() + "VOS = x\n")
    with pytest.raises(measure.MeasureError):
        model_records.read_parameters(str(path))
    path.write_text(path.read_text().replace("VOS = x", "VOS = 1e-4"))
    assert model_records.read_parameters(str(path))["VOS"] == pytest.approx(1e-4)
