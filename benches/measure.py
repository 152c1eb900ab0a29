#!/usr/bin/env python3
"""Figures of the channel benches, computed from the vectors that each deck writes.

Usage: measure.py BENCH [FOLDER]; FOLDER defaults to $SIGNOFF_DIR.  Each bench
prints its figures as "name = number".  Any missing, short or garbled input
raises, so the run prints no figure and the row fails.
"""
import math
import os
import re
import sys

import numpy as np

# bench timing, equal to the .param lines of the decks (tests/test_measure.py checks)
TCLK = 12.5e-6
TLO1 = 68.75e-6
PERIOD = 1e-4
AMP = 0.2

# the envelope reverses 0.5 ms after lo1 first rises; the settled level before it is long reached
FUNCTION_STEP = TLO1 + 0.5e-3

# the startup reference starts from a converged operating point and is settled to a few ppm by
# 0.3 ms, so its period ending at 0.4 ms stands for the settled output
STARTUP_REF_END = 0.4e-3

FUNCTION_LIMITS = (1.679, 2.371)
VOCM_WINDOW = (0.88, 0.92)
VSUM_WINDOW = (0.15, 0.45)


class MeasureError(Exception):
    pass


def load(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError("missing vector file " + path)
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError("too few rows in " + path)
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError("%s line %d has %d columns, not %d" % (path, number, len(words), len(names)))
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError("%s line %d is not numeric" % (path, number))
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError("non-finite value in " + path)
    return {name: data[:, index] for index, name in enumerate(names)}


def column(vectors, *names):
    for name in names:
        if name in vectors:
            return vectors[name]
    raise MeasureError("no vector named " + " or ".join(names))


def window_mean(time, value, start, stop):
    """Time average of a sampled waveform over [start, stop], trapezoidal."""
    if stop <= start:
        raise MeasureError("empty window")
    if time[0] > start + 1e-12 or time[-1] < stop - 1e-12:
        raise MeasureError("window %.6g to %.6g s lies outside the run" % (start, stop))
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    if len(grid) < 20:
        raise MeasureError("too few points in the window")
    return float(np.trapezoid(samples, grid) / (stop - start))


def period_mean(time, value, end):
    return window_mean(time, value, end - PERIOD, end)


def differential(vectors):
    return column(vectors, "time"), column(vectors, "v(outp)", "outp") - column(vectors, "v(outn)", "outn")


def function_figures(time, diff):
    """Gain from the settled means before and after the reversal, and the settling error."""
    step = FUNCTION_STEP
    plus = period_mean(time, diff, step)
    one_ms = period_mean(time, diff, step + 1e-3)
    final = period_mean(time, diff, step + 2e-3)
    gain = (plus - final) / (2 * AMP)
    settled = (plus - final) / 2
    if abs(settled) < 1e-6:
        raise MeasureError("no demodulated output")
    error = 100 * (one_ms - final) / settled
    return {"demod_gain": gain, "settle_err_pct": abs(error), "settle_err_signed_pct": error}


def gain_figures(time, diff, common, power):
    """Gain against the zero-input mean of the same run, output common mode and supply power."""
    on = TLO1 + 3e-4
    zero = period_mean(time, diff, on)
    carrier = period_mean(time, diff, on + 7e-4)
    ratio = (carrier - zero) / AMP
    figures = {"gain_vv": ratio, "vocm": period_mean(time, common, on + 7e-4),
               "power_mw": 1e3 * window_mean(time, power, on + 5e-4, on + 7e-4)}
    if ratio > 0:
        figures["gain_db"] = 20 * math.log10(ratio)
    return figures


HR_SEGMENT = 2e-4
HR_START = TLO1 + 1e-4
HR_ORDER = ["zero", "h3_0", "h3_90", "h5_0", "h5_90", "h1_0", "h1_90"]


def hr_figures(time, diff, outp, outn, vsum):
    means = {}
    for index, name in enumerate(HR_ORDER):
        end = HR_START + (index + 1) * HR_SEGMENT
        means[name] = period_mean(time, diff, end)
    zero = means["zero"]

    def magnitude(order):
        return math.hypot(means["h%d_0" % order] - zero, means["h%d_90" % order] - zero)

    first = magnitude(1)
    if first <= 0:
        raise MeasureError("no fundamental response")
    figures = {"g1_vv": first / AMP, "offset_mv": 1e3 * abs(zero), "offset_signed_mv": 1e3 * zero}
    for order in (3, 5):
        residual = max(magnitude(order), 1e-12)
        figures["hr%d_db" % order] = 20 * math.log10(first / residual)

    fundamental = (time >= HR_START + 5 * HR_SEGMENT) & (time <= HR_START + 7 * HR_SEGMENT)
    if not np.any(fundamental):
        raise MeasureError("no samples in the fundamental segments")
    figures["out_max"] = float(max(outp[fundamental].max(), outn[fundamental].max()))
    figures["out_min"] = float(min(outp[fundamental].min(), outn[fundamental].min()))
    figures["vsum"] = period_mean(time, vsum, HR_START + HR_SEGMENT)
    return figures


# 100 us holds whole periods of the carrier (10 kHz), the clock (80 kHz) and the ripple (100 kHz)
PSRR_WINDOW = (TLO1 + 1e-4, TLO1 + 2e-4)
PSRR_RIPPLE = 0.05


def psrr_figures(quiet, rippled):
    """Rejection from the rms of the output difference of two runs of one sample."""
    start, stop = PSRR_WINDOW
    for time, _ in (quiet, rippled):
        if time[0] > start or time[-1] < stop:
            raise MeasureError("psrr window lies outside a run")
    grid = np.linspace(start, stop, 4001)
    difference = np.interp(grid, *rippled) - np.interp(grid, *quiet)
    rms = math.sqrt(np.trapezoid(difference ** 2, grid) / (stop - start))
    rms = max(rms, 1e-12)
    return {"psrr_db": 20 * math.log10(PSRR_RIPPLE / math.sqrt(2) / rms), "psrr_rms_uv": 1e6 * rms}


def phase_margin(freq, loop):
    """Phase margin and crossover of a loop gain T(f), with T > 1 at the lowest frequency."""
    if len(freq) < 10 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency vector is short or not increasing")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    if abs(np.angle(loop[0], deg=True)) > 60:
        raise MeasureError("loop gain is not positive at the lowest frequency, so the feedback is not negative")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below one")
    index = below[0]
    low, high = index - 1, index
    weight = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    crossing = math.exp(math.log(freq[low]) + weight * (math.log(freq[high]) - math.log(freq[low])))
    phase = np.unwrap(np.angle(loop[:high + 1]))
    angle = math.degrees(phase[low] + weight * (phase[high] - phase[low]))
    # a sharp resonance below crossover can unwrap a whole turn away, so fold into -180 to 180
    return (angle + 360) % 360 - 180, crossing


def double_injection(drive, gate, into, injected):
    """Loop gain from a voltage and a current injection at one break (Middlebrook, 1975).

    drive, gate: voltages either side of the break in the voltage run, driving side first;
    into: current from the driving side into the gates and injected: the current source,
    both in the current run.
    """
    voltage_ratio = -drive / gate
    into_gates = into + injected
    if np.any(np.abs(into_gates) == 0):
        raise MeasureError("no current reaches the gates in the current run")
    current_ratio = -into / into_gates
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def injection_runs(voltage, current, name):
    """The two runs of one break, with their frequencies checked against each other."""
    freq = column(voltage, "frequency")
    if len(column(current, "frequency")) != len(freq) or not np.allclose(column(current, "frequency"), freq):
        raise MeasureError("the voltage and current runs of the %s loop have different frequencies" % name)
    pair = lambda vectors, stem: column(vectors, stem + "_re") + 1j * column(vectors, stem + "_im")
    gate = pair(voltage, "vb")
    injected = pair(current, "ii")
    if np.any(np.abs(gate) == 0) or np.any(np.abs(injected) == 0):
        raise MeasureError("no injected signal in the %s runs" % name)
    return freq, pair(voltage, "va"), gate, pair(current, "ia"), injected


# break and printed label; the unloaded runs repeat two loops with 0 pF on the outputs
LOOPS = (("dm", "pm"), ("cm", "cm_pm"), ("servo", "pm"), ("dm_unloaded", "pm"), ("cm_unloaded", "cm_pm_unloaded"))


def loop_figures(runs):
    """runs: loop name to its (voltage run, current run) vectors."""
    figures = []
    for name, label in LOOPS:
        if name not in runs:
            raise MeasureError("no runs of the %s loop" % name)
        freq, drive, gate, into, injected = injection_runs(*runs[name], name)
        margin, crossing = phase_margin(freq, double_injection(drive, gate, into, injected))
        figures.append((label, margin))
        figures.append(("%s_fc_hz" % name, crossing))
    return figures


def testmode_figures(values):
    """Middle-to-outer ratio from two opposite DC inputs on each path."""
    gains = {}
    for path in ("a", "b", "c"):
        plus = values["tm_%s_plus" % path]
        minus = values["tm_%s_minus" % path]
        gains[path] = (plus - minus) / (2 * AMP)
        if gains[path] == 0:
            raise MeasureError("path %s gives no output" % path)
    figures = [("gain_%s" % path, gains[path]) for path in ("a", "b", "c")]
    figures.append(("ratio", gains["b"] / gains["a"]))
    figures.append(("ratio", gains["b"] / gains["c"]))
    for path in ("a", "b", "c"):
        figures.append(("swing_%s" % path, values["tm_%s_plus" % path] - values["tm_%s_minus" % path]))
    return figures


def pair_testmode_figures(values):
    """Both channels' test-mode ratios, each channel's test-mode path gains, and the sin over cos
    match of each path's test-mode gain, less one, in %."""
    figures = []
    gains = {}
    for side in ("sin", "cos"):
        prefix = side + "_"
        own = {name[len(prefix):]: value for name, value in values.items() if name.startswith(prefix + "tm_")}
        missing = ["%stm_%s_%s" % (prefix, path, sign) for path in "abc" for sign in ("plus", "minus")
                   if "tm_%s_%s" % (path, sign) not in own]
        if missing:
            raise MeasureError("no %s" % ", ".join(missing))
        for name, value in testmode_figures(own):
            if name == "ratio":
                figures.append(("ratio", value))
            elif name.startswith("gain_"):
                gains[(side, name[5:])] = value
                figures.append(("%s_%s" % (side, name), value))
    for path in "abc":
        figures.append(("match_%s_pct" % path, 100 * (gains[("sin", path)] / gains[("cos", path)] - 1)))
    return figures


def startup_figures(ramp, reference, log_text):
    """Error of the ramped run's period mean at 1 ms against the reference run."""
    if re.search(r"transient op", log_text, re.IGNORECASE):
        raise MeasureError("the operating point fell back to a transient")
    end = 1e-3
    time, diff = differential(reference)
    ref_mean = period_mean(time, diff, STARTUP_REF_END)
    ref_gain = ref_mean / AMP
    if not FUNCTION_LIMITS[0] <= ref_gain <= FUNCTION_LIMITS[1]:
        raise MeasureError("reference gain %.4g is outside the function limits" % ref_gain)
    time, diff = differential(ramp)
    ramp_mean = period_mean(time, diff, end)
    common = (column(ramp, "v(outp)", "outp") + column(ramp, "v(outn)", "outn")) / 2
    vocm = period_mean(time, common, end)
    if not VOCM_WINDOW[0] <= vocm <= VOCM_WINDOW[1]:
        raise MeasureError("output common mode %.4g V is outside its window at 1 ms" % vocm)
    vsum = period_mean(time, column(ramp, "vsum"), end)
    if not VSUM_WINDOW[0] <= vsum <= VSUM_WINDOW[1]:
        raise MeasureError("summing nodes at %.4g V are outside their window at 1 ms" % vsum)
    error = 100 * (ramp_mean - ref_mean) / ref_mean
    return {"settle_err_pct": abs(error), "settle_err_signed_pct": error, "ref_gain": ref_gain,
            "vocm_1ms": vocm, "vsum_1ms": vsum}


# state k spans carrier phase 45k to 45(k+1) degrees after lo1 rises; (lo0, lo1, lo2)
NOISE_STATES = [(1, 1, 0), (1, 1, 1), (1, 1, 1), (0, 1, 1), (0, 0, 1), (0, 0, 0), (0, 0, 0), (1, 0, 0)]


def demodulated_gain(gains):
    """Carrier-weighted mean of the frozen gains, (1/2 pi) sum gain_k (cos phi_k - cos phi_k+1)."""
    if len(gains) != len(NOISE_STATES):
        raise MeasureError("expected %d states, got %d" % (len(NOISE_STATES), len(gains)))
    demod = 0.0
    for index, gain in enumerate(gains):
        low = math.radians(45 * index)
        high = math.radians(45 * (index + 1))
        demod += gain * (math.cos(low) - math.cos(high)) / (2 * math.pi)
    if demod <= 0:
        raise MeasureError("demodulated gain from the frozen states is not positive")
    return demod


def noise_figures(states):
    """Input noise from frozen states with every source at 1 kHz.

    states: list of (gain, output noise density) in the order of NOISE_STATES.
    """
    demod = demodulated_gain([gain for gain, _ in states])
    power = sum(density ** 2 for _, density in states) / len(states)
    return {"vn_nv": 1e9 * math.sqrt(power) / demod, "demod_gain_frozen": demod}


# a source ahead of the quads, or commutated like them, reaches the output through a square wave, whose n-th
# harmonic folds the source's density at n fc to baseband with weight 8 / (n pi)^2 (both sidebands);
# the weights to the 15th sum to 0.975, and the rest is taken at the 15th's density
NOISE_ORDERS = (1, 3, 5, 7, 9, 11, 13, 15)
NOISE_WEIGHTS = {order: 8 / (order * math.pi) ** 2 for order in NOISE_ORDERS}
NOISE_TAIL = 1 - sum(NOISE_WEIGHTS.values())
NOISE_HF_START = 1e4
NOISE_HF_STEP = 1e4
NOISE_LF = 1e3
# a device's total, as against one of its generators (.1overf, .id, _thermal, ...)
NOISE_DEVICE = re.compile(r"^onoise(?:\.m\.(.+)\.m(sky130_fd_pr__[np]fet_01v8)|_r\.(.+)\.(rbody|rhead))$")


def noise_sources(vectors):
    """Each device's output density in one spectral plot: {name: (kind, densities)}."""
    sources = {}
    for key, values in vectors.items():
        match = NOISE_DEVICE.match(key)
        if not match:
            continue
        if match.group(1):
            name, kind = match.group(1), match.group(2)
        else:
            name, kind = match.group(3) + "." + match.group(4), "res_high_po"
        sources[name] = (kind, values)
    if not sources:
        raise MeasureError("no device noise in the spectral plot")
    total = column(vectors, "onoise_spectrum")
    summed = np.sqrt(sum(values ** 2 for _, values in sources.values()))
    if not np.allclose(summed, total, rtol=0.02):
        raise MeasureError("device noise sums to %.4g, not the total %.4g" % (summed[0], total[0]))
    return sources


# the summing-node sinks and trim units of hrd_bias, which its commutator swaps between sump and
# sumn with lo1
COMMUTATED_SINKS = re.compile(r"\.xbias\.xm\[(3[2-9]|4[0-9]|8[0-3])\]$")
SINK_COUNT = 22


def check_sinks(vectors):
    """The 18 sinks and 4 trim units must all be found by name, or the folding would miss some."""
    found = [name for name in noise_sources(vectors) if COMMUTATED_SINKS.search("." + name)]
    if len(found) != SINK_COUNT:
        raise MeasureError("found %d commutated sinks and trim units in hrd_bias, not %d" % (len(found), SINK_COUNT))


def commutated(name, kind):
    """The core's pmos and strings (its only nmos are the quads' switches), and the sinks."""
    if ".xcore." in "." + name:
        return kind != "sky130_fd_pr__nfet_01v8"
    return COMMUTATED_SINKS.search("." + name) is not None


def harmonic_rows(frequency):
    rows = {}
    for order in NOISE_ORDERS:
        row = int(np.argmin(abs(frequency - order * 1e4)))
        if abs(frequency[row] - order * 1e4) > 1:
            raise MeasureError("no noise point at %g Hz" % (order * 1e4))
        rows[order] = row
    return rows


def folded_state(low, high):
    """One frozen state's output density at 1 kHz, commutated sources folded from the
    carrier's odd harmonics and the rest taken at 1 kHz; returns {name: (commutated, power)}."""
    low_frequency = column(low, "frequency")
    if abs(low_frequency[0] - NOISE_LF) > 1:
        raise MeasureError("the low-frequency noise run must start at 1 kHz")
    rows = harmonic_rows(column(high, "frequency"))
    gain_low = column(low, "onoise_spectrum")[0] / column(low, "inoise_spectrum")[0]
    gain_high = column(high, "onoise_spectrum") / column(high, "inoise_spectrum")
    low_sources = noise_sources(low)
    high_sources = noise_sources(high)
    if set(low_sources) != set(high_sources):
        raise MeasureError("the two noise runs list different devices")
    powers = {}
    for name, (kind, densities) in low_sources.items():
        if not commutated(name, kind):
            powers[name] = (False, densities[0] ** 2)
            continue
        # output density at n fc back through the summing stage's own gain at 1 kHz
        folded = high_sources[name][1] ** 2 * (gain_low / gain_high) ** 2
        power = sum(NOISE_WEIGHTS[order] * folded[rows[order]] for order in NOISE_ORDERS)
        powers[name] = (True, power + NOISE_TAIL * folded[rows[NOISE_ORDERS[-1]]])
    return powers


def noise_group(name):
    """Array elements and numbered devices of one block under one name, the sinks apart."""
    if COMMUTATED_SINKS.search("." + name):
        return name[:name.rindex(".xm[")] + " sinks and trim units"
    return re.sub(r"\[\d+\]", "[]", re.sub(r"\.x\d+(?=\.|$)", ".x#", name))


def folded_noise_figures(gains, spectra):
    """Input noise at 1 kHz with the folding of the commutated sources.

    gains: the frozen states' signed gains at 1 kHz; spectra: (low, high) spectral plots a state.
    Returns the figures and the groups of sources with their share of the output power.
    """
    demod = demodulated_gain(gains)
    if len(spectra) != len(gains):
        raise MeasureError("%d noise states for %d gains" % (len(spectra), len(gains)))
    totals = {}
    folded_total = 0.0
    for low, high in spectra:
        for name, (folded, power) in folded_state(low, high).items():
            totals[name] = totals.get(name, 0.0) + power / len(spectra)
            folded_total += folded * power / len(spectra)
    total = sum(totals.values())
    groups = {}
    for name, power in totals.items():
        groups[noise_group(name)] = groups.get(noise_group(name), 0.0) + power
    shares = sorted(((100 * power / total, group) for group, power in groups.items()), reverse=True)
    sinks = sum(power for group, power in groups.items() if group.endswith(" sinks and trim units"))
    figures = {"vn_nv": 1e9 * math.sqrt(total) / demod, "commutated_share_pct": 100 * folded_total / total,
               "sink_share_pct": 100 * sinks / total,
               "demod_gain_frozen": demod}
    return figures, shares


# devices that must stay saturated, by the start of the names that show prints (the sat deck
# places the analog part as xa); hrd_decap's gate capacitors and the sequencer's logic are left out
PAIR_SEGMENT = 2e-4
PAIR_ANGLES = [0, 180, 45, 90, 315, 270, 135, 225]


def wrapped_degrees(angle):
    return (angle + 180) % 360 - 180


def pair_figures(time, sin_diff, cos_diff):
    """Gain match, angle error and crosstalk from the period means that end each angle's segment.

    The sin winding carries AMP sin(theta) and the cos winding AMP cos(theta) on one carrier, so
    90 and 270 degrees give the sin channel's output with the cos winding at its common mode, and
    0 and 180 the reverse.  Differences of opposite angles take the offsets out of the crosstalk;
    the angle keeps them.
    """
    sin_means, cos_means = {}, {}
    for index, angle in enumerate(PAIR_ANGLES):
        end = TLO1 + (index + 1) * PAIR_SEGMENT
        sin_means[angle] = period_mean(time, sin_diff, end)
        cos_means[angle] = period_mean(time, cos_diff, end)
    for angle in (0, 90, 180, 270):
        if angle not in sin_means:
            raise MeasureError("no segment at %d degrees" % angle)

    # each channel's gain fitted over all eight angles, where the settling left from the segment
    # before largely averages out; the angles' sines and cosines sum to zero, so the offsets do not
    # enter the fit
    radians = [math.radians(angle) for angle in PAIR_ANGLES]
    sin_gain = (sum(sin_means[angle] * math.sin(theta) for angle, theta in zip(PAIR_ANGLES, radians))
                / sum(math.sin(theta) ** 2 for theta in radians) / AMP)
    cos_gain = (sum(cos_means[angle] * math.cos(theta) for angle, theta in zip(PAIR_ANGLES, radians))
                / sum(math.cos(theta) ** 2 for theta in radians) / AMP)
    if sin_gain <= 0 or cos_gain <= 0:
        raise MeasureError("a channel gives no positive response to its own winding")
    match = 100 * (sin_gain / cos_gain - 1)
    sin_swing = (sin_means[90] - sin_means[270]) / 2
    cos_swing = (cos_means[0] - cos_means[180]) / 2

    errors = {}
    for angle in PAIR_ANGLES:
        measured = math.degrees(math.atan2(sin_means[angle], cos_means[angle]))
        errors[angle] = 60 * wrapped_degrees(measured - angle)
    worst = max(errors.values(), key=abs)

    def isolation(own, leak):
        return 20 * math.log10(abs(own) / max(abs(leak), 1e-12))

    into_cos = isolation(sin_swing, (cos_means[90] - cos_means[270]) / 2)
    into_sin = isolation(cos_swing, (sin_means[0] - sin_means[180]) / 2)
    figures = {"gain_match_pct": abs(match), "gain_match_signed_pct": match,
            "angle_err_arcmin": abs(worst), "angle_err_signed_arcmin": worst,
            "crosstalk_db": min(into_cos, into_sin), "crosstalk_into_cos_db": into_cos,
            "crosstalk_into_sin_db": into_sin,
            "sin_gain_vv": sin_gain, "cos_gain_vv": cos_gain,
            "sin_offset_mv": 1e3 * (sin_means[0] + sin_means[180]) / 2,
            "cos_offset_mv": 1e3 * (cos_means[90] + cos_means[270]) / 2}
    for angle in sorted(errors):
        figures["err_%d_arcmin" % angle] = errors[angle]
    return figures


# the short gain runs of the model bench: the zero-input period ends 0.15 ms after lo1 first rises,
# and the carrier's last period 0.3 ms after the carrier starts, some twenty time constants of the
# summing stage
SHORT_GAIN_ON = TLO1 + 1.5e-4
SHORT_GAIN_END = SHORT_GAIN_ON + 3e-4


def short_gain(time, diff, name="the channel's"):
    """Gain of a short run against its own zero-input mean."""
    zero = period_mean(time, diff, SHORT_GAIN_ON)
    carrier = period_mean(time, diff, SHORT_GAIN_END)
    if carrier - zero <= 0:
        raise MeasureError("%s gain is not positive" % name)
    return (carrier - zero) / AMP


def pair_gain_figures(time, sin_diff, cos_diff):
    """Each channel's gain against its own zero-input mean, both windings at full scale."""
    return {"%s_gain_vv" % side: short_gain(time, diff, "the %s channel's" % side)
            for side, diff in (("sin", sin_diff), ("cos", cos_diff))}


def pair_differentials(vectors):
    return (column(vectors, "time"), column(vectors, "v(outp)") - column(vectors, "v(outn)"),
            column(vectors, "v(cos_outp)") - column(vectors, "v(cos_outn)"))


SAT_BLOCKS = [("hrd_gm", "m.xa.xcore."), ("hrd_bias", "m.xa.xbias."), ("hrd_tia", "m.xa.xtia.")]
SAT_CASES = {"plus": "outp - outn = +0.7 V", "minus": "outp - outn = -0.7 V"}
SAT_ROWS = ("model", "vds", "vdsat", "vgs")

# the quads' switches work in triode; in the schematic they sit under xqa, xqb and xqc, and in a
# drawn core, whose names are flat, they are its only nmos
CORE_GM = "m.xa.xcore.xgm."
CORE_SWITCHES = ("m.xa.xcore.xqa.", "m.xa.xcore.xqb.", "m.xa.xcore.xqc.")

# the sink commutator's switches in hrd_bias work in triode too
BIAS_SWITCHES = "m.xa.xbias.xmchop"

# a drawn core holds dummies with every terminal on one net, which are no amplifiers
TIED_V = 1e-9


def read_show(path):
    """Devices with their model, vds, vdsat and vgs from the text that ngspice's show writes.

    Names are cut to 21 characters there, so equal names stay separate entries.
    """
    if not os.path.exists(path):
        raise MeasureError("missing device file " + path)
    devices = []
    block = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0] == "device":
                block = [{"name": name} for name in words[1:]]
                devices.extend(block)
            elif words[0] in SAT_ROWS:
                if block is None or len(words) != len(block) + 1:
                    raise MeasureError("%s: a %s row does not match its devices" % (path, words[0]))
                for device, word in zip(block, words[1:]):
                    if words[0] == "model":
                        # cut to 21 characters like the name, so a long name leaves no model
                        device["model"] = word.split(":", 1)[1] if ":" in word else ""
                        continue
                    try:
                        device[words[0]] = float(word)
                    except ValueError:
                        raise MeasureError("%s: %s of %s is not a number" % (path, words[0], device["name"]))
    for device in devices:
        for row in SAT_ROWS:
            if row not in device:
                raise MeasureError("%s: %s lacks %s" % (path, device["name"], row))
    return devices


def sat_chosen(devices, prefix):
    chosen = []
    for device in devices:
        name = device["name"]
        if not name.startswith(prefix) or name.startswith(BIAS_SWITCHES):
            continue
        if prefix == "m.xa.xcore.":
            if name.startswith(CORE_SWITCHES):
                continue
            if not name.startswith(CORE_GM):
                if device["model"].startswith("nshort"):
                    continue
                if not device["model"].startswith("pshort"):
                    raise MeasureError("the polarity of %s is not shown" % name)
        chosen.append(device)
    return chosen


def tied(device):
    return abs(device["vds"]) < TIED_V and abs(device["vgs"]) < TIED_V


def sat_figures(cases):
    """Least |Vds| - Vdsat over the saturated blocks, in every case.

    cases: case name to its devices.  show gives vds and vdsat with each device's polarity
    taken out, so both are positive for a PMOS in forward operation; the magnitude of vds
    also covers a device conducting the other way.
    """
    counts = {}
    for case, devices in cases.items():
        chosen = [device for _, prefix in SAT_BLOCKS for device in sat_chosen(devices, prefix)]
        counts[case] = (len(chosen), sum(tied(device) for device in chosen))
    if len(set(counts.values())) != 1:
        raise MeasureError("the cases hold different numbers of devices: %s" % counts)

    figures = []
    worst = None
    for block, prefix in SAT_BLOCKS:
        block_worst = None
        for case, devices in cases.items():
            chosen = [device for device in sat_chosen(devices, prefix) if not tied(device)]
            if not chosen:
                raise MeasureError("no %s devices in the %s case" % (block, case))
            for device in chosen:
                margin = abs(device["vds"]) - device["vdsat"]
                if block_worst is None or margin < block_worst[0]:
                    block_worst = (margin, device["name"], block, case)
        figures.append(("vds_margin_%s" % block[4:], block_worst[0]))
        if worst is None or block_worst[0] < worst[0]:
            worst = block_worst
    figures.insert(0, ("vds_margin", worst[0]))
    total, dummies = list(counts.values())[0]
    figures.append(("devices", total - dummies))
    figures.append(("tied_devices", dummies))
    return figures, "worst device %s (%s) at %s" % (worst[1], worst[2], worst[3])


IREF_MIRROR = "m.xdut.xana.xiref."


def iref_figures(devices, values):
    """Least |Vds| - Vdsat over the pair's reference mirror, and the match of its two outputs."""
    mirror = [device for device in devices if device["name"].startswith(IREF_MIRROR)]
    if not mirror:
        raise MeasureError("no device of the reference mirror")
    worst = min(mirror, key=lambda device: abs(device["vds"]) - device["vdsat"])
    try:
        sin_current, cos_current = abs(values["sin_ua"]), abs(values["cos_ua"])
    except KeyError:
        raise MeasureError("the mirror's output currents are missing")
    if cos_current <= 0:
        raise MeasureError("the cos output carries no current")
    return [("vds_margin", abs(worst["vds"]) - worst["vdsat"]), ("devices", len(mirror)),
            ("sin_ua", sin_current), ("cos_ua", cos_current),
            ("match_pct", 100 * (sin_current / cos_current - 1))], "worst device " + worst["name"]


def read_values(path):
    """name = number lines, as a deck's echo writes them."""
    if not os.path.exists(path):
        raise MeasureError("missing value file " + path)
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasureError("value of %s is not a number" % match.group(1))
    return values


def run(bench, folder):
    path = lambda name: os.path.join(folder, name)
    if bench == "gain":
        vectors = load(path("gain.dat"))
        time, diff = differential(vectors)
        common = (column(vectors, "v(outp)") + column(vectors, "v(outn)")) / 2
        figures = gain_figures(time, diff, common, column(vectors, "psup"))
    elif bench == "hr":
        vectors = load(path("hr.dat"))
        time, diff = differential(vectors)
        figures = hr_figures(time, diff, column(vectors, "v(outp)"), column(vectors, "v(outn)"),
                             column(vectors, "vsum"))
    elif bench == "pair":
        figures = pair_figures(*pair_differentials(load(path("pair.dat"))))
    elif bench == "psrr":
        figures = psrr_figures(differential(load(path("psrr_quiet.dat"))),
                               differential(load(path("psrr_ripple.dat"))))
    elif bench == "loops":
        figures = loop_figures({name: (load(path("loops_%s_v.dat" % name)), load(path("loops_%s_i.dat" % name)))
                                for name, _ in LOOPS})
    elif bench == "testmode":
        figures = testmode_figures(read_values(path("run.log")))
    elif bench == "pair_testmode":
        figures = pair_testmode_figures(read_values(path("run.log")))
    elif bench == "sat":
        figures, note = sat_figures({label: read_show(path("sat_%s.txt" % case)) for case, label in SAT_CASES.items()})
    elif bench == "pair_iref":
        figures, note = iref_figures(read_show(path("pair_iref.txt")), read_values(path("run.log")))
    elif bench == "noise":
        values = read_values(path("run.log"))
        states, spectra = [], []
        for index in range(len(NOISE_STATES)):
            try:
                states.append((values["gain%d" % index], values["onoise%d" % index]))
            except KeyError:
                raise MeasureError("state %d is missing" % index)
            spectra.append((load(path("noise_lf%d" % index)), load(path("noise_hf%d" % index))))
        check_sinks(spectra[0][0])
        figures, shares = folded_noise_figures([gain for gain, _ in states], spectra)
        figures["vn_all_1k_nv"] = noise_figures(states)["vn_nv"]
        with open(path("noise_breakdown.txt"), "w") as handle:
            handle.write("".join("%6.2f %%  %s\n" % share for share in shares))
    else:
        raise MeasureError("unknown bench " + bench)
    items = figures.items() if isinstance(figures, dict) else figures
    lines = ["%s = %.6g" % (name, value) for name, value in items]
    if bench in ("sat", "pair_iref"):
        lines.append(note)
    return lines


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: measure.py BENCH [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("measure.py: no folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        lines = run(argv[1], folder)
    except (MeasureError, OSError) as error:
        print("measure.py %s: %s" % (argv[1], error), file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
