import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import model_run  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def grid(stop, step=0.25e-6):
    return np.linspace(0, stop, int(round(stop / step)) + 1)


def settled(time, levels, tau=2e-6):
    """Levels that change in steps, through a first-order lag, as a channel's output does."""
    out = np.empty_like(levels)
    out[0] = levels[0]
    for index in range(1, len(levels)):
        alpha = 1 - math.exp(-(time[index] - time[index - 1]) / tau)
        out[index] = out[index - 1] + alpha * (levels[index - 1] - out[index - 1])
    return out


def pair_outputs(sin_gain=2.0, cos_gain=2.0, sin_offset=0.0, cos_offset=0.0, into_cos=0.0, into_sin=0.0,
                 skew_deg=0.0, swap=False):
    """Demodulated outputs of both channels over the pair bench's angle segments, with a ripple
    at twice the carrier; into_cos is the fraction of the sin winding that reaches the cos output."""
    time = grid(measure.TLO1 + len(measure.PAIR_ANGLES) * measure.PAIR_SEGMENT)
    sin_diff = np.zeros_like(time)
    cos_diff = np.zeros_like(time)
    for index, angle in enumerate(measure.PAIR_ANGLES):
        start = measure.TLO1 + index * measure.PAIR_SEGMENT
        inside = (time >= start) & (time < start + measure.PAIR_SEGMENT + 1e-9)
        theta = math.radians(angle + skew_deg)
        sin_winding = measure.AMP * math.sin(theta)
        cos_winding = measure.AMP * math.cos(theta)
        sin_diff[inside] = sin_gain * (sin_winding + into_sin * cos_winding) + sin_offset
        cos_diff[inside] = cos_gain * (cos_winding + into_cos * sin_winding) + cos_offset
    sin_diff, cos_diff = settled(time, sin_diff), settled(time, cos_diff)
    ripple = 0.02 * np.sin(4 * math.pi * 1e4 * (time - measure.TLO1))
    if swap:
        sin_diff, cos_diff = cos_diff, sin_diff
    return time, sin_diff + ripple, cos_diff - ripple


def test_matched_pair_reads_zero():
    figures = measure.pair_figures(*pair_outputs())
    assert figures["gain_match_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["angle_err_arcmin"] == pytest.approx(0, abs=1e-4)
    assert figures["crosstalk_db"] > 150
    assert figures["sin_gain_vv"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("ratio", [1.003, 1 / 1.003])
def test_gain_match_sign_and_size(ratio):
    figures = measure.pair_figures(*pair_outputs(sin_gain=2.0 * ratio))
    assert figures["gain_match_signed_pct"] == pytest.approx(100 * (ratio - 1), rel=1e-4)
    assert figures["gain_match_pct"] == pytest.approx(abs(100 * (ratio - 1)), rel=1e-4)
    # a gain mismatch y moves the angle by up to y/2 radians
    assert figures["angle_err_arcmin"] == pytest.approx(60 * math.degrees(abs(ratio - 1) / 2), rel=0.02)


def test_offsets_enter_the_angle():
    offset = 2e-3
    figures = measure.pair_figures(*pair_outputs(sin_offset=offset, cos_offset=-offset))
    assert figures["sin_offset_mv"] == pytest.approx(2.0, rel=1e-4)
    assert figures["cos_offset_mv"] == pytest.approx(-2.0, rel=1e-4)
    # worst at 135 and 315 degrees, where both offsets push the angle the same way
    full = 2.0 * measure.AMP
    assert figures["angle_err_arcmin"] == pytest.approx(60 * math.degrees(math.hypot(offset, offset) / full),
                                                        rel=0.02)
    assert figures["gain_match_pct"] == pytest.approx(0, abs=1e-6)


def test_a_skewed_or_swapped_pair_is_far_off():
    figures = measure.pair_figures(*pair_outputs(skew_deg=1.0))
    assert figures["angle_err_arcmin"] == pytest.approx(60, rel=1e-3)
    assert figures["angle_err_signed_arcmin"] > 0
    assert measure.pair_figures(*pair_outputs(swap=True))["angle_err_arcmin"] > 60 * 89


@pytest.mark.parametrize("into_cos, into_sin", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_crosstalk_takes_the_worse_direction(into_cos, into_sin):
    figures = measure.pair_figures(*pair_outputs(into_cos=into_cos, into_sin=into_sin, cos_offset=1e-3))
    assert figures["crosstalk_into_cos_db"] == pytest.approx(-20 * math.log10(into_cos), abs=0.01)
    assert figures["crosstalk_into_sin_db"] == pytest.approx(-20 * math.log10(into_sin), abs=0.01)
    assert figures["crosstalk_db"] == pytest.approx(60, abs=0.01)


def test_a_dead_channel_fails():
    time, sin_diff, _ = pair_outputs()
    with pytest.raises(measure.MeasureError):
        measure.pair_figures(time, sin_diff, np.zeros_like(time))


def test_a_short_run_fails():
    time, sin_diff, cos_diff = pair_outputs()
    keep = time < measure.TLO1 + 7.5 * measure.PAIR_SEGMENT
    with pytest.raises(measure.MeasureError):
        measure.pair_figures(time[keep], sin_diff[keep], cos_diff[keep])


def test_pair_bench_reads_its_file(tmp_path):
    time, sin_diff, cos_diff = pair_outputs(sin_gain=2.01)
    rows = ["time v(outp) v(outn) v(cos_outp) v(cos_outn)"]
    rows += ["%.9e %.9e %.9e %.9e %.9e" % (t, 0.9 + s / 2, 0.9 - s / 2, 0.9 + c / 2, 0.9 - c / 2)
             for t, s, c in zip(time, sin_diff, cos_diff)]
    (tmp_path / "pair.dat").write_text("\n".join(rows) + "\n")
    lines = measure.run("pair", str(tmp_path))
    match = [line for line in lines if line.startswith("gain_match_signed_pct = ")]
    assert float(match[0].split("=")[1]) == pytest.approx(0.5, rel=1e-3)
    (tmp_path / "pair.dat").write_text("\n".join(rows[:1] + [row.replace("e-", "x-") for row in rows[1:]]))
    assert measure.main(["measure.py", "pair", str(tmp_path)]) == 1
    (tmp_path / "pair.dat").unlink()
    assert measure.main(["measure.py", "pair", str(tmp_path)]) == 1


def test_pair_gain_against_zero_input():
    time = grid(measure.SHORT_GAIN_END)
    level = settled(time, np.where(time < measure.SHORT_GAIN_ON, 1e-3, 1e-3 + 0.4))
    ripple = 0.03 * np.sin(4 * math.pi * 1e4 * (time - measure.TLO1))
    figures = measure.pair_gain_figures(time, level + ripple, 0.99 * level)
    assert figures["sin_gain_vv"] == pytest.approx(2.0, rel=1e-4)
    assert figures["cos_gain_vv"] == pytest.approx(1.98, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.pair_gain_figures(time, -level, level)


def show_text(devices):
    names = " ".join(name for name, _, _ in devices)
    lines = ["     device " + names, "      model " + " ".join("x:pshort_model." for _ in devices)]
    lines.append("        vds " + " ".join("%g" % vds for _, vds, _ in devices))
    lines.append("      vdsat " + " ".join("%g" % vdsat for _, _, vdsat in devices))
    lines.append("        vgs " + " ".join("-1.2" for _ in devices))
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [1, -1])
def test_iref_margin_takes_the_least_mirror_device(tmp_path, order):
    devices = [("m.xdut.xana.xiref.xmp3.msky1", -0.30, 0.11), ("m.xdut.xana.xiref.xmn3.msky1", 0.20, 0.13),
               ("m.xdut.xana.xsin.xbias.xm1.", 0.01, 0.2)][::order]
    (tmp_path / "pair_iref.txt").write_text(show_text(devices))
    (tmp_path / "run.log").write_text("sin_ua = 9.9\ncos_ua = 10.0\n")
    lines = measure.run("pair_iref", str(tmp_path))
    values = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(values["vds_margin"]) == pytest.approx(0.07)
    assert float(values["devices"]) == 2
    assert float(values["match_pct"]) == pytest.approx(-1.0)
    (tmp_path / "run.log").write_text("sin_ua = 9.9\n")
    assert measure.main(["measure.py", "pair_iref", str(tmp_path)]) == 1


def test_pair_deck_angles_match():
    with open(os.path.join(ROOT, "benches", "pair.sp")) as handle:
        deck = handle.read()
    found = re.search(r"^\.param a0=(\d+) a1=(\d+) a2=(\d+) a3=(\d+) a4=(\d+) a5=(\d+) a6=(\d+) a7=(\d+)$", deck, re.M)
    assert found and [int(angle) for angle in found.groups()] == measure.PAIR_ANGLES
    assert "seg=0.2m" in deck and measure.PAIR_SEGMENT == pytest.approx(0.2e-3)
    assert "tran 0.2u 1.66875m" in deck
    assert measure.TLO1 + 8 * measure.PAIR_SEGMENT == pytest.approx(1.66875e-3)
    with open(os.path.join(ROOT, "benches", "pair_gain.sp")) as handle:
        gain = handle.read()
    assert "ton={tlo1+0.15m}" in gain and "tran 0.2u 0.51875m" in gain
    assert measure.SHORT_GAIN_END == pytest.approx(0.51875e-3)


def path_gain_values(sin_gains, cos_gains):
    values = {}
    for side, gains in (("sin", sin_gains), ("cos", cos_gains)):
        for path, gain in zip("abc", gains):
            values["%s_tm_%s_plus" % (side, path)] = 0.01 + gain * measure.AMP
            values["%s_tm_%s_minus" % (side, path)] = 0.01 - gain * measure.AMP
    return values


def test_pair_testmode_ratios_of_both_channels():
    figures = measure.pair_testmode_figures(path_gain_values((1.0, 1.4, 1.0), (1.0, 1.4, 1.02)))
    ratios = [value for name, value in figures if name == "ratio"]
    assert ratios == pytest.approx([1.4, 1.4, 1.4, 1.4 / 1.02])
    matches = dict(figures)
    assert matches["match_c_pct"] == pytest.approx(100 * (1 / 1.02 - 1))
    assert matches["match_a_pct"] == pytest.approx(0)
    assert matches["cos_gain_b"] == pytest.approx(1.4)


def test_pair_testmode_with_the_cos_paths_rotated_reads_a_ratio_of_one():
    # the cos quads take the next path's lines: selecting a, b, c turns on c, a, b
    figures = measure.pair_testmode_figures(path_gain_values((1.0, 1.4, 1.0), (1.0, 1.0, 1.4)))
    ratios = [value for name, value in figures if name == "ratio"]
    assert ratios[2] == pytest.approx(1.0)


def test_pair_testmode_missing_value_fails(tmp_path):
    values = path_gain_values((1.0, 1.4, 1.0), (1.0, 1.4, 1.0))
    del values["cos_tm_b_minus"]
    with pytest.raises(measure.MeasureError):
        measure.pair_testmode_figures(values)
    (tmp_path / "run.log").write_text("".join("%s = %g\n" % item for item in values.items()))
    assert measure.main(["measure.py", "pair_testmode", str(tmp_path)]) == 1


def test_model_bench_shortens_the_gain_deck():
    with open(os.path.join(ROOT, "benches", "gain.sp")) as handle:
        lines = handle.readlines()
    short = "".join(model_run.short_gain_deck(lines))
    assert ".param amp=0.2 ton={tlo1+0.15m}\n" in short and "tran 0.2u 0.51875m 0 0.5u\n" in short
    assert "ton={tlo1+0.3m}" not in short and "1.06875m" not in short
    assert measure.SHORT_GAIN_ON == pytest.approx(68.75e-6 + 0.15e-3)
    without = [line for line in lines if not line.startswith("tran ")]
    with pytest.raises(measure.MeasureError):
        model_run.short_gain_deck(without)
