import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import model_run  # noqa: E402

CORE_UNIT = "xana.xcore.x7"
SINK = "xana.xbias.xm[32]"
TRIM_UNIT = "xana.xbias.xm[81]"
SERVO = "xana.xbias.xm76"
OTA_PAIR = "xana.xtia.xmp6"
STRING = "xana.xcore.x30.x0"


def ideal_gains():
    return [5 * (2 * lo0 - 1) + 7 * (2 * lo1 - 1) + 5 * (2 * lo2 - 1) for lo0, lo1, lo2 in measure.NOISE_STATES]


def spectrum(frequency, gain, densities):
    """A spectral plot as ngspice writes it: device totals, one generator, the sums."""
    vectors = {"frequency": np.array(frequency, dtype=float)}
    total = np.zeros(len(frequency))
    for (name, kind), density in densities.items():
        values = np.array([density(f) for f in frequency])
        if kind == "res_high_po":
            vectors["onoise_r.%s.rbody" % name] = values
            vectors["onoise_r.%s.rbody_thermal" % name] = values
        else:
            vectors["onoise.m.%s.m%s" % (name, kind)] = values
            vectors["onoise.m.%s.m%s.1overf" % (name, kind)] = values
        total += values ** 2
    vectors["onoise_spectrum"] = np.sqrt(total)
    vectors["inoise_spectrum"] = np.sqrt(total) / np.array([gain(f) for f in frequency])
    return vectors


def plots(densities, gain=lambda f: 1.0):
    low = spectrum([1e3, 2e3], gain, densities)
    high = spectrum([1e4 * n for n in range(1, 16)], gain, densities)
    return [(low, high)] * 8


@pytest.mark.parametrize("source", [(CORE_UNIT, "sky130_fd_pr__pfet_01v8"), (SINK, "sky130_fd_pr__nfet_01v8"),
                                    (TRIM_UNIT, "sky130_fd_pr__nfet_01v8")])
def test_white_commutated_source_keeps_its_density(source):
    white = {source: lambda f: 1e-6}
    figures, _ = measure.folded_noise_figures(ideal_gains(), plots(white))
    demod = 2 / math.pi * (7 + 5 * math.sqrt(2))
    assert figures["vn_nv"] == pytest.approx(1e3 / demod, rel=1e-9)
    assert figures["commutated_share_pct"] == pytest.approx(100)


@pytest.mark.parametrize("source", [OTA_PAIR, SERVO])
def test_flicker_after_the_commutators_stays_at_1khz(source):
    flicker = {(source, "sky130_fd_pr__pfet_01v8"): lambda f: 1e-6 * math.sqrt(1e3 / f)}
    figures, shares = measure.folded_noise_figures(ideal_gains(), plots(flicker))
    demod = 2 / math.pi * (7 + 5 * math.sqrt(2))
    assert figures["vn_nv"] == pytest.approx(1e3 / demod, rel=1e-9)
    assert figures["commutated_share_pct"] == pytest.approx(0)
    assert shares[0][1] == source


def test_flicker_of_a_sink_folds_like_a_source_ahead_of_the_quads():
    flicker = {(SINK, "sky130_fd_pr__nfet_01v8"): lambda f: 1e-6 * math.sqrt(1e3 / f)}
    figures, shares = measure.folded_noise_figures(ideal_gains(), plots(flicker))
    demod = 2 / math.pi * (7 + 5 * math.sqrt(2))
    assert figures["vn_nv"] < 0.5 * 1e3 / demod
    assert figures["commutated_share_pct"] == pytest.approx(100)
    assert shares[0][1] == "xana.xbias sinks and trim units"
    assert figures["sink_share_pct"] == pytest.approx(100)


def test_flicker_ahead_folds_from_the_harmonics_through_the_stage_gain():
    # 1/f ahead of the quads, seen through a summing stage with a pole at 10 kHz
    pole = lambda f: 1 / math.sqrt(1 + (f / 1e4) ** 2)  # noqa: E731
    flicker = {(STRING, "res_high_po"): lambda f: 1e-6 * math.sqrt(1e3 / f) * pole(f)}
    figures, _ = measure.folded_noise_figures(ideal_gains(), plots(flicker, gain=pole))
    at_1khz = 1e-6 * pole(1e3)
    power = sum(weight * at_1khz ** 2 * 1e3 / (1e4 * order) for order, weight in measure.NOISE_WEIGHTS.items())
    power += measure.NOISE_TAIL * at_1khz ** 2 * 1e3 / 1.5e5
    expected = 1e9 * math.sqrt(power) / (2 / math.pi * (7 + 5 * math.sqrt(2)))
    assert figures["vn_nv"] == pytest.approx(expected, rel=1e-6)
    assert figures["vn_nv"] < 0.5 * 1e3 / (2 / math.pi * (7 + 5 * math.sqrt(2)))


def test_quad_switch_counts_after_the_quads():
    switch = {("xana.xcore.x101", "sky130_fd_pr__nfet_01v8"): lambda f: 1e-6 * math.sqrt(1e3 / f)}
    figures, _ = measure.folded_noise_figures(ideal_gains(), plots(switch))
    assert figures["commutated_share_pct"] == pytest.approx(0)


def test_noise_missing_device_harmonic_or_state_fails():
    sources = {(CORE_UNIT, "sky130_fd_pr__pfet_01v8"): lambda f: 1e-6}
    spectra = plots(sources)
    low, high = spectra[0]
    short = dict(high)
    short["onoise_spectrum"] = high["onoise_spectrum"] * 2
    with pytest.raises(measure.MeasureError):
        measure.folded_noise_figures(ideal_gains(), [(low, short)] * 8)
    cut = {name: values[:5] for name, values in high.items()}
    with pytest.raises(measure.MeasureError):
        measure.folded_noise_figures(ideal_gains(), [(low, cut)] * 8)
    with pytest.raises(measure.MeasureError):
        measure.folded_noise_figures(ideal_gains(), spectra[:7])
    with pytest.raises(measure.MeasureError):
        measure.folded_noise_figures(ideal_gains(), [({"frequency": np.array([1e3])}, high)] * 8)


def ac_run(pole, rt=2.5e5):
    freq = np.logspace(0, 7, 281)
    response = rt / (1 + 1j * freq / pole)
    return {"frequency": freq, "real(zt)": response.real, "imag(zt)": response.imag}


@pytest.mark.parametrize("pole", [3e3, 1.05e4, 4e4])
def test_transimpedance_finds_dc_value_and_pole(pole):
    rt, found = model_run.transimpedance(ac_run(pole))
    assert rt == pytest.approx(2.5e5, rel=1e-4)
    assert found == pytest.approx(pole, rel=0.01)


def test_transimpedance_without_pole_or_with_wrong_sign_fails():
    flat = ac_run(1e12)
    with pytest.raises(measure.MeasureError):
        model_run.transimpedance(flat)
    negative = ac_run(1e4)
    negative["real(zt)"] = -negative["real(zt)"]
    with pytest.raises(measure.MeasureError):
        model_run.transimpedance(negative)
    with pytest.raises(measure.MeasureError):
        model_run.transimpedance({"frequency": np.array([1.0, 2.0])})


def test_required_values_name_the_missing_one():
    assert model_run.required({"vos": 1.0, "vsum": 0.3}, ["vsum", "vos"], "deck") == [0.3, 1.0]
    with pytest.raises(measure.MeasureError, match="ibgm"):
        model_run.required({"vos": 1.0}, ["vos", "ibgm"], "deck")


def test_sink_count_must_match_the_commutated_array():
    sinks = {("xana.xbias.xm[%d]" % index, "sky130_fd_pr__nfet_01v8"): lambda f: 1e-7
             for index in list(range(32, 50)) + list(range(80, 84))}
    low, _ = plots(sinks)[0]
    measure.check_sinks(low)
    sinks.pop(("xana.xbias.xm[40]", "sky130_fd_pr__nfet_01v8"))
    sinks[("xana.xbias.xm[31]", "sky130_fd_pr__nfet_01v8")] = lambda f: 1e-7
    low, _ = plots(sinks)[0]
    with pytest.raises(measure.MeasureError):
        measure.check_sinks(low)
