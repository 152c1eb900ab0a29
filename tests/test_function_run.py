import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import function_run  # noqa: E402
import measure  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def deck_lines():
    with open(os.path.join(ROOT, "benches", "function.sp")) as handle:
        return handle.readlines()


def test_tt_keeps_the_transistor_sequencer(tmp_path):
    text = function_run.deck(ROOT, "header.spice", "cells.spice", "tt")
    assert "chgtol=1e-16" in text
    assert " hrd_channel\n" in text and "hrd_channel_cosim" not in text
    assert text.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
def test_other_corners_run_the_co_simulated_channel(corner):
    text = function_run.deck(ROOT, "header.spice", "cells.spice", corner)
    assert "chgtol=1e-16" not in text
    assert "d_cosim" in text and "hrd_seq_cosim.vvp" in text
    instances = [line for line in text.splitlines() if line.startswith("xdut ")]
    assert len(instances) == 1 and instances[0].endswith(" hrd_channel_cosim")


def test_a_deck_without_its_anchor_lines_fails():
    lines = [line for line in deck_lines() if not line.startswith(".include clock_points")]
    with pytest.raises(measure.MeasureError):
        function_run.co_simulated(lines)
    doubled = deck_lines() + [line for line in deck_lines() if line.startswith("xdut ")]
    with pytest.raises(measure.MeasureError):
        function_run.co_simulated(doubled)
