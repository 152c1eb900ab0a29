import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import psrr_pair  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def grid(stop, step=0.2e-6):
    return np.linspace(0, stop, int(round(stop / step)) + 1)


def test_window_mean_removes_whole_carrier_periods():
    time = grid(1e-3)
    wave = 0.025 + 0.3 * np.sin(2 * math.pi * 1e4 * time) + 0.1 * np.sin(2 * math.pi * 3e4 * time)
    assert measure.window_mean(time, wave, 2e-4, 3e-4) == pytest.approx(0.025, abs=1e-6)


def test_window_outside_run_fails():
    time = grid(1e-4)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 0, 2e-4)


def reversal(gain, tau, overshoot=False):
    """Demodulated output with a first-order reversal at the envelope step."""
    step = measure.FUNCTION_STEP
    time = grid(step + 2e-3, 0.5e-6)
    level = gain * measure.AMP
    after = np.clip(time - step, 0, None)
    sign = -1 if overshoot else 1
    diff = np.where(time < step, level, -level + sign * 2 * level * np.exp(-after / tau))
    ripple = 0.05 * np.sin(2 * math.pi * 2e4 * (time - measure.TLO1))
    return time, diff + ripple + 0.01


def expected_settling(tau):
    def decay(start):
        stop = start + 1e-4
        return 2 * tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)
    one_ms, final = decay(0.9e-3), decay(1.9e-3)
    return 100 * (one_ms - final) / (1 - final / 2)


@pytest.mark.parametrize("overshoot", [False, True])
def test_function_gain_and_settling_both_signs(overshoot):
    figures = measure.function_figures(*reversal(2.0, 0.25e-3, overshoot))
    assert figures["demod_gain"] == pytest.approx(2.0, rel=2e-3)
    assert figures["settle_err_pct"] == pytest.approx(expected_settling(0.25e-3), rel=1e-2)
    assert figures["settle_err_pct"] > 3
    assert (figures["settle_err_signed_pct"] < 0) == overshoot


def test_function_sign_is_kept():
    time, diff = reversal(2.0, 15e-6)
    figures = measure.function_figures(time, -diff)
    assert figures["demod_gain"] == pytest.approx(-2.0, rel=2e-3)


def test_function_zero_output_fails():
    time = grid(measure.FUNCTION_STEP + 2e-3, 0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.function_figures(time, np.zeros_like(time))


def test_gain_less_zero_input_mean():
    time = grid(measure.TLO1 + 1e-3)
    on = measure.TLO1 + 3e-4
    diff = -0.03 + np.where(time < on + 1e-6, 0, 0.4)
    figures = measure.gain_figures(time, diff, np.full_like(time, 0.9), np.full_like(time, 3e-4))
    assert figures["gain_vv"] == pytest.approx(2.0)
    assert figures["gain_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["vocm"] == pytest.approx(0.9)
    assert figures["power_mw"] == pytest.approx(0.3)


def test_gain_negative_prints_no_db():
    time = grid(measure.TLO1 + 1e-3)
    diff = np.where(time < measure.TLO1 + 3e-4 + 1e-6, 0, -0.4)
    figures = measure.gain_figures(time, diff, np.full_like(time, 0.9), np.zeros_like(time))
    assert "gain_db" not in figures
    assert figures["gain_vv"] == pytest.approx(-2.0)


def hr_wave(offset, residual3=(0.002, 0.0), residual5=(0.0, 0.001), first=(0.4, 0.0)):
    time = grid(measure.HR_START + 7 * measure.HR_SEGMENT + 1e-5)
    levels = [0, residual3[0], residual3[1], residual5[0], residual5[1], first[0], first[1]]
    diff = np.full_like(time, offset)
    for index, level in enumerate(levels):
        start = measure.HR_START + index * measure.HR_SEGMENT
        inside = (time >= start + 1e-6) & (time < start + measure.HR_SEGMENT + 1e-6)
        diff = diff + np.where(inside, level, 0)
    diff = diff + 0.01 * np.sin(2 * math.pi * 4e4 * time)
    return time, diff


@pytest.mark.parametrize("offset", [0.025, -0.025])
def test_hr_quadrature_residual_with_offset(offset):
    time, diff = hr_wave(offset)
    common = np.full_like(time, 0.9)
    figures = measure.hr_figures(time, diff, common + diff / 2, common - diff / 2, np.full_like(time, 0.3))
    third = 0.4 / 10 ** (figures["hr3_db"] / 20)
    assert third == pytest.approx(0.002, rel=1e-3)
    assert figures["hr3_db"] == pytest.approx(46.02, abs=0.01)
    assert figures["hr5_db"] == pytest.approx(52.04, abs=0.01)
    assert figures["vsum"] == pytest.approx(0.3)
    assert figures["offset_signed_mv"] == pytest.approx(1e3 * offset, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(1e3 * abs(offset), rel=1e-3)


def test_hr_peaks_pick_highest_and_lowest_either_side():
    for high_side in ("p", "n"):
        time, diff = hr_wave(0.0)
        common = np.full_like(time, 0.9)
        outp = common + diff / 2
        outn = common - diff / 2
        peak = (time > measure.HR_START + 6.5 * measure.HR_SEGMENT)
        if high_side == "p":
            outp = np.where(peak, 1.3, outp)
            outn = np.where(peak, 0.5, outn)
        else:
            outn = np.where(peak, 1.3, outn)
            outp = np.where(peak, 0.5, outp)
        figures = measure.hr_figures(time, diff, outp, outn, np.full_like(time, 0.3))
        assert figures["out_max"] == pytest.approx(1.3)
        assert figures["out_min"] == pytest.approx(0.5)


def test_psrr_counts_products_away_from_100k():
    time_quiet = grid(measure.PSRR_WINDOW[1] + 1e-5, 0.1e-6)
    time_ripple = grid(measure.PSRR_WINDOW[1] + 1e-5, 0.13e-6)
    base = lambda t: 0.02 * np.sin(2 * math.pi * 2e4 * t) + 0.005
    quiet = (time_quiet, base(time_quiet))
    rippled = (time_ripple, base(time_ripple) + 2e-4 * np.sin(2 * math.pi * 9e4 * time_ripple))
    figures = measure.psrr_figures(quiet, rippled)
    assert figures["psrr_rms_uv"] == pytest.approx(141.42, rel=1e-3)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(0.05 / 2e-4), abs=0.02)


def test_psrr_window_holds_whole_periods():
    start, stop = measure.PSRR_WINDOW
    for frequency in (1e4, 8e4, 1e5):
        cycles = (stop - start) * frequency
        assert cycles == pytest.approx(round(cycles), abs=1e-6) and round(cycles) >= 1


def test_psrr_short_run_fails():
    time = grid(measure.PSRR_WINDOW[0] + 1e-5)
    with pytest.raises(measure.MeasureError):
        measure.psrr_figures((time, time), (time, time))


def psrr_tree(tmp_path, ripple_lines=(".param ripple=0\n",)):
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "logic.spice").write_text('.model logic d_cosim(sim_args=["$ROOT/build/logic.vvp"])\n')
    deck = ["psrr title\n", ".include ../spice/logic.spice\n"] + list(ripple_lines) + ["vsup vdd 0 {ripple}\n", ".end\n"]
    (tmp_path / "benches" / "psrr.sp").write_text("".join(deck))
    return str(tmp_path)


def test_psrr_pair_deck_sets_ripple_and_puts_cells_first(tmp_path):
    root = psrr_tree(tmp_path)
    lines = psrr_pair.deck(root, "/h/header.spice", "/h/cells.spice", "0.05").splitlines()
    assert lines[:3] == ["psrr title", ".include /h/header.spice", ".include /h/cells.spice"]
    assert '.model logic d_cosim(sim_args=["%s/build/logic.vvp"])' % root in lines
    assert ".param ripple=0.05" in lines and ".param ripple=0" not in lines


@pytest.mark.parametrize("ripple_lines", [(), (".param ripple=0\n", ".param ripple=0\n")])
def test_psrr_pair_deck_needs_one_ripple_line(tmp_path, ripple_lines):
    root = psrr_tree(tmp_path, ripple_lines)
    with pytest.raises(measure.MeasureError):
        psrr_pair.deck(root, "header.spice", "cells.spice", "0.05")


def test_psrr_pair_missing_include_and_cosim_warning_fail(tmp_path):
    root = psrr_tree(tmp_path)
    (tmp_path / "spice" / "logic.spice").unlink()
    with pytest.raises(measure.MeasureError):
        psrr_pair.deck(root, "header.spice", "cells.spice", "0")
    with pytest.raises(measure.MeasureError):
        psrr_pair.check_log("x.vvp: Unable to open input file.\n")
    psrr_pair.check_log("Note: Starting dynamic gmin stepping\n")


def test_psrr_pair_ripple_matches_the_measurement():
    assert float(dict(psrr_pair.RUNS)["ripple"]) == measure.PSRR_RIPPLE
    assert float(dict(psrr_pair.RUNS)["quiet"]) == 0


def two_pole(a0, p1, p2):
    freq = np.logspace(0, 9, 181)
    s = 1j * freq
    return freq, a0 / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_known_answer():
    # 1000 / ((1 + s/10)(1 + s/1e4)) crosses near 7.86 kHz with 51.8 degrees
    freq, loop = two_pole(1000, 10, 1e4)
    margin, crossing = measure.phase_margin(freq, loop)
    exact = np.logspace(3, 5, 200001)
    magnitude = np.abs(1000 / ((1 + 1j * exact / 10) * (1 + 1j * exact / 1e4)))
    f0 = exact[np.argmin(np.abs(magnitude - 1))]
    expected = 180 - math.degrees(math.atan(f0 / 10) + math.atan(f0 / 1e4))
    assert crossing == pytest.approx(f0, rel=0.02)
    assert margin == pytest.approx(expected, abs=0.5)


def test_phase_margin_ignores_a_whole_turn_below_crossover():
    freq, loop = two_pole(1000, 10, 1e4)
    turn = np.clip((np.log10(freq) - 2) / 1.5, 0, 1)
    margin, _ = measure.phase_margin(freq, loop)
    turned, _ = measure.phase_margin(freq, loop * np.exp(2j * math.pi * turn))
    assert turned == pytest.approx(margin, abs=1e-9)
    assert 0 < margin < 90


def test_phase_margin_rejects_positive_feedback_and_no_crossing():
    freq, loop = two_pole(1000, 10, 1e4)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, -loop)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, loop / 1e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, np.full(len(freq), 10.0 + 0j))


def loaded_break(sign=1, a0=1000, p2=1e4):
    """Both runs at a break with 10 kOhm on the driving side and 2 nF on the gates.

    The loop gain is a0 / ((1 + s/10)(1 + s/p2)); the driving side is a source of gain K behind
    10 kOhm, so that loop = K Zgate / (Zdrive + Zgate).
    """
    freq, loop = two_pole(a0, 10, p2)
    drive_z = 1e4
    gate_z = 1 / (2j * math.pi * freq * 2e-9)
    gain = sign * loop * (drive_z + gate_z) / gate_z
    gate = 1 / (1 + gain + drive_z / gate_z)
    drive = gate - 1
    node = 1 / (1 / gate_z + (gain + 1) / drive_z)
    into = -(gain + 1) * node / drive_z
    return freq, loop, drive, gate, into, np.ones_like(loop)


def test_double_injection_keeps_the_loading():
    freq, loop, drive, gate, into, injected = loaded_break()
    expected, crossing = measure.phase_margin(freq, loop)
    margin, found = measure.phase_margin(freq, measure.double_injection(drive, gate, into, injected))
    assert margin == pytest.approx(expected, abs=0.05)
    assert found == pytest.approx(crossing, rel=1e-3)
    voltage_only, _ = measure.phase_margin(freq, -drive / gate)
    assert voltage_only - expected > 5


def test_double_injection_rejects_positive_feedback():
    freq, loop, drive, gate, into, injected = loaded_break(sign=-1)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, measure.double_injection(drive, gate, into, injected))


def injection_runs(freq, loop, drive, gate, into, injected):
    voltage = {"frequency": freq, "va_re": drive.real, "va_im": drive.imag, "vb_re": gate.real, "vb_im": gate.imag}
    current = {"frequency": freq, "ia_re": into.real, "ia_im": into.imag,
               "ii_re": injected.real, "ii_im": injected.imag}
    return voltage, current


def test_loop_figures_label_each_loop_in_either_order():
    slow = injection_runs(*loaded_break(p2=1e4))
    fast = injection_runs(*loaded_break(p2=1e5))
    slow_margin = measure.phase_margin(*two_pole(1000, 10, 1e4))[0]
    fast_margin = measure.phase_margin(*two_pole(1000, 10, 1e5))[0]
    assert fast_margin - slow_margin > 20
    for dm, servo in ((slow, fast), (fast, slow)):
        figures = measure.loop_figures({"dm": dm, "cm": slow, "servo": servo, "dm_unloaded": slow,
                                        "cm_unloaded": slow})
        margins = [value for name, value in figures if name == "pm"]
        expected = [slow_margin, fast_margin] if dm is slow else [fast_margin, slow_margin]
        assert margins == pytest.approx(expected + [slow_margin], abs=0.05)
        assert dict(figures)["cm_pm"] == pytest.approx(slow_margin, abs=0.05)


def test_loop_figures_unloaded_runs_keep_their_own_labels():
    slow = injection_runs(*loaded_break(p2=1e4))
    fast = injection_runs(*loaded_break(p2=1e5))
    slow_margin = measure.phase_margin(*two_pole(1000, 10, 1e4))[0]
    fast_margin = measure.phase_margin(*two_pole(1000, 10, 1e5))[0]
    for loaded, unloaded in ((slow, fast), (fast, slow)):
        figures = measure.loop_figures({"dm": loaded, "cm": loaded, "servo": loaded, "dm_unloaded": unloaded,
                                        "cm_unloaded": unloaded})
        values = dict(figures)
        expected = (slow_margin, fast_margin) if loaded is slow else (fast_margin, slow_margin)
        assert values["cm_pm"] == pytest.approx(expected[0], abs=0.05)
        assert values["cm_pm_unloaded"] == pytest.approx(expected[1], abs=0.05)
        assert [value for name, value in figures if name == "pm"][-1] == pytest.approx(expected[1], abs=0.05)
        assert values["cm_unloaded_fc_hz"] > 0 and values["dm_unloaded_fc_hz"] > 0


def test_loop_figures_garbled_runs_fail():
    voltage, current = injection_runs(*loaded_break())
    good = {name: (voltage, current) for name, _ in measure.LOOPS}
    short = {name: vector[:-1] for name, vector in current.items()}
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(dict(good, dm=(voltage, short)))
    silent = dict(current, ii_re=np.zeros_like(current["ii_re"]))
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(dict(good, cm=(voltage, silent)))
    missing = {name: vector for name, vector in voltage.items() if name != "vb_im"}
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(dict(good, servo=(missing, current)))
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(dict(good, cm_unloaded=(voltage, short)))
    without = {name: runs for name, runs in good.items() if name != "cm_unloaded"}
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(without)


def test_loops_deck_unloads_both_outputs():
    with open(os.path.join(ROOT, "benches", "stimulus.spice")) as handle:
        stimulus = handle.read()
    with open(os.path.join(ROOT, "benches", "loops.sp")) as handle:
        deck = handle.read()
    assert re.search(r"^cloadp outp 0 5p$", stimulus, re.M) and re.search(r"^cloadn outn 0 5p$", stimulus, re.M)
    loaded = deck.index("wrdata loops_servo_i.dat")
    unloaded = deck.index("wrdata loops_dm_unloaded_v.dat")
    for load in ("cloadp", "cloadn"):
        assert loaded < deck.index("alter %s capacitance = 0" % load) < unloaded
    for name, _ in measure.LOOPS:
        assert "wrdata loops_%s_v.dat" % name in deck and "wrdata loops_%s_i.dat" % name in deck


def show_text(devices):
    """Text in the form that ngspice's show writes, three devices to a block."""
    blocks = []
    for start in range(0, len(devices), 3):
        group = devices[start:start + 3]
        blocks.append(" BSIM4v5: Berkeley Short Channel IGFET Model-4\n"
                      "     device " + " ".join(device[0] for device in group) + "\n"
                      "      model " + " ".join("x:%sshort_" % device[3] if device[3] != "?" else "xa.xcore.x12345678901" for device in group) + "\n"
                      "        vds " + " ".join(str(device[1]) for device in group) + "\n"
                      "      vdsat " + " ".join(str(device[2]) for device in group) + "\n"
                      "        vgs " + " ".join(str(device[4]) for device in group) + "\n")
    return "\n".join(blocks)


def channel_devices(tia_vds=0.3):
    """name, vds, vdsat, polarity, vgs"""
    return [("m.xa.xtia.xmp11.msky1", tia_vds, 0.09, "p", 0.8), ("m.xa.xcore.xgm.xma[1", 0.5, 0.1, "p", 0.7),
            ("m.xa.xcore.xqa.xm1.ms", 0.01, 0.2, "n", 1.3), ("m.xa.xbias.xm[30].msk", 0.2, 0.094, "n", 0.6),
            ("m.xa.xbias.xmchop1.ms", 0.005, 0.3, "n", 1.5),
            ("m.xa.xdecap.xm1.msky1", 0, 1.05, "n", 1.8), ("m.xseq.x1.x0.msky130_", 0.05, 0.3, "n", 1.8)]


def drawn_core_devices():
    """The core as the layout's extraction names it, with a dummy whose terminals are tied."""
    return [("m.xa.xcore.x12.msky13", 0.45, 0.1, "p", 0.7), ("m.xa.xcore.x13.msky13", 0.0, 0.045, "p", 0.0),
            ("m.xa.xcore.x14.msky13", 0.01, 0.2, "n", 1.3)] + \
        [device for device in channel_devices() if not device[0].startswith("m.xa.xcore.")]


def write_show(folder, name, devices):
    path = folder / name
    path.write_text(show_text(devices))
    return measure.read_show(str(path))


def test_sat_margin_leaves_out_switches_decap_and_logic(tmp_path):
    devices = write_show(tmp_path, "a.txt", channel_devices())
    assert len(devices) == 7
    figures, note = measure.sat_figures({"+0.2 V": devices, "-0.2 V": devices})
    figures = dict(figures)
    assert figures["vds_margin"] == pytest.approx(0.106)
    assert figures["vds_margin_tia"] == pytest.approx(0.21)
    assert figures["vds_margin_gm"] == pytest.approx(0.4)
    assert figures["devices"] == 3
    assert figures["tied_devices"] == 0
    assert "m.xa.xbias.xm[30].msk (hrd_bias)" in note


def test_sat_margin_on_a_drawn_core_by_polarity_without_dummies(tmp_path):
    devices = write_show(tmp_path, "d.txt", drawn_core_devices())
    figures = dict(measure.sat_figures({"+0.7 V": devices, "-0.7 V": devices})[0])
    assert figures["vds_margin_gm"] == pytest.approx(0.35)
    assert figures["devices"] == 3
    assert figures["tied_devices"] == 1
    only_dummy = write_show(tmp_path, "o.txt", [device for device in drawn_core_devices() if device[0] != "m.xa.xcore.x12.msky13"])
    with pytest.raises(measure.MeasureError):
        measure.sat_figures({"+0.7 V": only_dummy, "-0.7 V": only_dummy})


def test_sat_margin_takes_pmos_magnitude_and_worst_case_in_either_order(tmp_path):
    reversed_pmos = write_show(tmp_path, "r.txt", channel_devices(tia_vds=-0.3))
    assert dict(measure.sat_figures({"+0.2 V": reversed_pmos, "-0.2 V": reversed_pmos})[0])["vds_margin_tia"] \
        == pytest.approx(0.21)
    tight = write_show(tmp_path, "t.txt", channel_devices(tia_vds=0.13))
    loose = write_show(tmp_path, "l.txt", channel_devices(tia_vds=0.6))
    for first, second, case in ((tight, loose, "+0.2 V"), (loose, tight, "-0.2 V")):
        figures, note = measure.sat_figures({"+0.2 V": first, "-0.2 V": second})
        assert dict(figures)["vds_margin"] == pytest.approx(0.04)
        assert note.endswith("(hrd_tia) at %s" % case)


def test_sat_garbled_or_incomplete_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_show(str(tmp_path / "none.txt"))
    garbled = tmp_path / "g.txt"
    garbled.write_text(show_text(channel_devices()).replace("0.5 ", "x ", 1))
    with pytest.raises(measure.MeasureError):
        measure.read_show(str(garbled))
    short = tmp_path / "s.txt"
    short.write_text(show_text(channel_devices()).replace("      vdsat 0.09 0.1 0.2\n", "      vdsat 0.09 0.1\n"))
    with pytest.raises(measure.MeasureError):
        measure.read_show(str(short))
    unknown = write_show(tmp_path, "u.txt", [(name, vds, vdsat, "?", vgs) for name, vds, vdsat, _, vgs in drawn_core_devices()])
    with pytest.raises(measure.MeasureError):
        measure.sat_figures({"+0.7 V": unknown, "-0.7 V": unknown})
    no_vgs = tmp_path / "v.txt"
    no_vgs.write_text(show_text(channel_devices()).replace("        vgs 0.8 0.7 1.3\n", ""))
    with pytest.raises(measure.MeasureError):
        measure.read_show(str(short))
    no_tia = write_show(tmp_path, "n.txt", channel_devices()[1:])
    with pytest.raises(measure.MeasureError):
        measure.sat_figures({"+0.2 V": no_tia, "-0.2 V": no_tia})
    whole = write_show(tmp_path, "w.txt", channel_devices())
    with pytest.raises(measure.MeasureError):
        measure.sat_figures({"+0.2 V": whole, "-0.2 V": no_tia})


def test_testmode_ratio_both_outer_paths():
    values = {"tm_a_plus": 0.3, "tm_a_minus": -0.28, "tm_b_plus": 0.41, "tm_b_minus": -0.40,
              "tm_c_plus": 0.29, "tm_c_minus": -0.29}
    figures = dict((name, value) for name, value in measure.testmode_figures(values) if name != "ratio")
    ratios = [value for name, value in measure.testmode_figures(values) if name == "ratio"]
    assert ratios == pytest.approx([0.81 / 0.58, 0.81 / 0.58])
    assert figures["gain_b"] == pytest.approx(0.81 / 0.4)
    swapped = dict(values, tm_b_plus=-0.41, tm_b_minus=0.40)
    gains = dict((name, value) for name, value in measure.testmode_figures(swapped))
    assert gains["gain_b"] < 0


def test_testmode_missing_path_fails():
    with pytest.raises(KeyError):
        measure.testmode_figures({"tm_a_plus": 0.3, "tm_a_minus": -0.3})


def startup_runs(ramp_level, ref_level, vocm=0.9, vsum=0.3):
    def vectors(level, common, sum_level, stop=1.01e-3):
        time = grid(stop)
        flat = np.ones_like(time)
        return {"time": time, "v(outp)": flat * (common + level / 2), "v(outn)": flat * (common - level / 2),
                "vsum": np.full_like(time, sum_level)}
    return vectors(ramp_level, vocm, vsum), vectors(ref_level, 0.9, 0.3, stop=0.41e-3)


def test_startup_error_both_signs():
    for level, expected in ((0.396, -1.0), (0.404, 1.0)):
        figures = measure.startup_figures(*startup_runs(level, 0.4), "")
        assert figures["settle_err_signed_pct"] == pytest.approx(expected)
        assert figures["settle_err_pct"] == pytest.approx(1.0)


@pytest.mark.parametrize("case", ["constant", "zero_reference", "transient_op", "vocm", "vsum"])
def test_startup_no_value_cases(case):
    log = ""
    runs = startup_runs(0.4, 0.4)
    if case == "constant":
        runs = startup_runs(0.0, 0.0)
    elif case == "zero_reference":
        runs = startup_runs(0.4, 0.0)
    elif case == "transient_op":
        log = "Note: Transient op started"
    elif case == "vocm":
        runs = startup_runs(0.4, 0.4, vocm=1.2)
    elif case == "vsum":
        runs = startup_runs(0.4, 0.4, vsum=0.9)
    with pytest.raises(measure.MeasureError):
        measure.startup_figures(*runs, log)


def test_noise_demodulated_gain_of_ideal_weights():
    states = []
    for lo0, lo1, lo2 in measure.NOISE_STATES:
        gain = 5 * (2 * lo0 - 1) + 7 * (2 * lo1 - 1) + 5 * (2 * lo2 - 1)
        states.append((gain, 1e-6))
    figures = measure.noise_figures(states)
    assert figures["demod_gain_frozen"] == pytest.approx(2 / math.pi * (7 + 5 * math.sqrt(2)), rel=1e-9)
    assert figures["vn_nv"] == pytest.approx(1e3 / figures["demod_gain_frozen"])


def test_noise_wrong_state_count_or_flat_gain_fails():
    with pytest.raises(measure.MeasureError):
        measure.noise_figures([(1.0, 1e-6)] * 7)
    with pytest.raises(measure.MeasureError):
        measure.noise_figures([(1.0, 1e-6)] * 8)


def test_load_garbled_and_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(str(tmp_path / "none.dat"))
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(outp)\n0 1\n1e-6 x\n2e-6 3\n")
    with pytest.raises(measure.MeasureError):
        measure.load(str(bad))
    short = tmp_path / "short.dat"
    short.write_text("time v(outp)\n0 1\n1e-6 2 5\n2e-6 3\n")
    with pytest.raises(measure.MeasureError):
        measure.load(str(short))
    nan = tmp_path / "nan.dat"
    nan.write_text("time v(outp)\n0 1\n1e-6 nan\n2e-6 3\n")
    with pytest.raises(measure.MeasureError):
        measure.load(str(nan))


def test_main_fails_without_data(tmp_path):
    assert measure.main(["measure.py", "hr", str(tmp_path)]) == 1
    assert measure.main(["measure.py", "loops", str(tmp_path)]) == 1
    assert measure.main(["measure.py", "sat", str(tmp_path)]) == 1
    assert measure.main(["measure.py", "nosuchbench", str(tmp_path)]) == 1


def test_deck_timing_matches():
    def params(name):
        with open(os.path.join(ROOT, "benches", name)) as handle:
            return handle.read()
    stimulus = params("stimulus.spice")
    assert re.search(r"tlo1=68\.75u", stimulus) and measure.TLO1 == pytest.approx(68.75e-6)
    assert re.search(r"tclk=12\.5u", stimulus) and measure.TCLK == pytest.approx(12.5e-6)
    # lo1 rises on the second clock edge after the release
    release = float(re.search(r"trel=(\d+)u", stimulus).group(1)) * 1e-6
    edges = [measure.TCLK / 2 + k * measure.TCLK for k in range(20)]
    after = [edge for edge in edges if edge > release]
    assert after[1] == pytest.approx(measure.TLO1)
    assert "tstep={tlo1+0.5m}" in params("function.sp") and "tran 0.2u 2.56875m" in params("function.sp")
    assert measure.FUNCTION_STEP == pytest.approx(68.75e-6 + 0.5e-3)
    startup = params("startup.sp")
    assert "tran 0.2u 0.41m 0 0.5u\n" in startup and "tran 0.2u 1.01m 0 0.5u uic" in startup
    assert measure.STARTUP_REF_END <= 0.41e-3
    assert "ton={tlo1+0.3m}" in params("gain.sp") and "tran 0.2u 1.06875m" in params("gain.sp")
    hr = params("hr.sp")
    assert "hs={tlo1+0.1m} seg=0.2m" in hr and "tran 0.2u 1.56875m" in hr
    assert measure.HR_START == pytest.approx(68.75e-6 + 0.1e-3)
    assert "tran 0.1u 0.26875m" in params("psrr.sp")
    assert measure.PSRR_WINDOW[1] == pytest.approx(0.26875e-3)
