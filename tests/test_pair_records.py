import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import pair_records  # noqa: E402


def rotating(rate, delay=0.0, sin_gain=1.0, ripple=0.0):
    """Demodulated outputs of a turn that starts after the lead, delayed by DELAY seconds."""
    time = np.linspace(0, measure.TLO1 + pair_records.LEAD + 1 / rate, 200001)
    theta = 2 * math.pi * rate * np.clip(time - measure.TLO1 - pair_records.LEAD - delay, 0, None)
    carrier = ripple * np.sin(4 * math.pi * 1e4 * (time - measure.TLO1))
    return time, sin_gain * 0.4 * np.sin(theta) + carrier, 0.4 * np.cos(theta) - carrier


def test_a_delay_reads_as_lag_with_no_residual():
    delay = 12e-6
    angles, errors = pair_records.turn_errors(*rotating(50.0, delay, ripple=0.05), 50.0)
    assert len(angles) == 200
    lag, residual = pair_records.lag_and_residual(errors[1:])
    assert lag == pytest.approx(-60 * 360 * 50.0 * delay, rel=1e-3)
    assert residual < 0.05


def test_a_gain_mismatch_reads_as_a_residual():
    angles, errors = pair_records.turn_errors(*rotating(50.0, sin_gain=1.003), 50.0)
    lag, residual = pair_records.lag_and_residual(errors)
    # a gain mismatch y moves the angle by up to y/2 radians, twice a turn either way
    assert residual == pytest.approx(60 * math.degrees(0.0015), rel=0.02)
    assert abs(lag) < 0.05


@pytest.mark.parametrize("errors", [[1.0, -3.0, 1.0, 1.0], [1.0, 1.0, 1.0, -3.0]])
def test_residual_about_the_lag_in_either_order(errors):
    lag, residual = pair_records.lag_and_residual(errors)
    assert lag == 0 and residual == 3


def test_sample_scales_the_transimpedance_and_sets_the_offset():
    nominal = {"%s_%s" % (side, name): 1.0 for side in pair_records.SIDES for name in pair_records.PARAMS}
    sample = {"sin_gain_vv": 2.02, "cos_gain_vv": 1.98, "sin_offset_mv": 0.5, "cos_offset_mv": -0.25}
    parameters = pair_records.sample_parameters(nominal, {"sin_gain_vv": 2.0, "cos_gain_vv": 2.0}, sample)
    assert parameters["SIN_RT"] == pytest.approx(1.01)
    assert parameters["COS_RT"] == pytest.approx(0.99)
    assert parameters["SIN_VOS"] == pytest.approx(5e-4)
    assert parameters["COS_VOS"] == pytest.approx(-2.5e-4)
    assert parameters["SIN_GM_B"] == 1.0


def test_samples_are_read_in_order_and_a_missing_figure_fails(tmp_path):
    for number in (10, 2):
        folder = tmp_path / ("tt_sample_%d" % number)
        folder.mkdir()
        errors = "".join("%s = 0.5\n" % name for name in pair_records.ANGLE_FIGURES)
        (folder / "post.log").write_text("sin_gain_vv = %d\ncos_gain_vv = 2\nsin_offset_mv = 0\ncos_offset_mv = 0\n%s"
                                         % (number, errors))
    assert [number for number, _ in pair_records.read_samples(str(tmp_path))] == [2, 10]
    (tmp_path / "tt_sample_2" / "post.log").write_text("sin_gain_vv = 2\n")
    with pytest.raises(measure.MeasureError):
        pair_records.read_samples(str(tmp_path))
    with pytest.raises(measure.MeasureError):
        pair_records.read_samples(str(tmp_path / "nothing"))
