#!/usr/bin/env python3
"""Long records of the channel model: rejection against harmonic order, one
electrical turn of the resolver, and the settling after an envelope reversal.

Usage: model_records.py PARAMS OUTDIR WORK, where PARAMS is the model_params.txt
that the model bench wrote at one corner.  Writes CSV files and a summary to
OUTDIR, and the model's runs to WORK.
"""
import math
import os
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import model_run  # noqa: E402

ORDERS = range(1, 16)
# the orders that the three weighted paths cancel, 8n-5 and 8n-3
REJECTED = (3, 5, 11, 13)
ROTATION_HZ = 50.0
WINDING_H3 = 0.05
WINDING_H5 = 0.03
SEGMENT = 2e-4
SEGMENT_START = measure.TLO1 + 2e-4
FLOOR_DB = 120.0
GENERATED = "# written by scripts/model_records.py (make records); do not edit\n"


def read_parameters(path):
    values = measure.read_values(path)
    names = ("GM_A", "GM_B", "GM_C", "RT", "FP", "VOCM", "VOS")
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError("%s has no %s" % (path, ", ".join(missing)))
    return {name: values[name] for name in names}


def order_gains(compiled, folder):
    """Demodulated gain (V/V) at each order from its 0 and 90 degree segments."""
    gains = {}
    for order in ORDERS:
        vectors = model_run.run_model(compiled, folder, "order", "+order=%d" % order)
        time, diff = measure.differential(vectors)
        means = [measure.period_mean(time, diff, SEGMENT_START + (index + 1) * SEGMENT) for index in range(3)]
        gains[order] = math.hypot(means[1] - means[0], means[2] - means[0]) / measure.AMP
    return gains


def rotation(compiled, folder, fundamental):
    """Carrier-period means over one electrical turn, fitted to a lagging sine.

    Returns rows of (angle, output, fitted sine, residual in % of full scale)
    and the fitted lag in degrees of the electrical angle.
    """
    vectors = model_run.run_model(compiled, folder, "rotation", "+rate=%g" % ROTATION_HZ,
                                  "+h3=%g" % WINDING_H3, "+h5=%g" % WINDING_H5)
    time, diff = measure.differential(vectors)
    periods = int(round(1 / ROTATION_HZ / measure.PERIOD))
    angles, means = [], []
    for index in range(1, periods + 1):
        end = measure.TLO1 + index * measure.PERIOD
        means.append(measure.period_mean(time, diff, end))
        angles.append(360 * ROTATION_HZ * (end - measure.PERIOD / 2 - measure.TLO1))
    return fit_turn(angles, means, fundamental * measure.AMP)


def fit_turn(angles, means, full_scale):
    """The period means fitted to a sine of the angle with a lag: (rows, lag in degrees,
    amplitude over full scale), each row (angle, mean, fit, residual in % of full scale)."""
    if len(angles) != len(means) or len(angles) < 8:
        raise measure.MeasureError("too few periods in the turn")
    radians = np.radians(angles)
    basis = np.column_stack([np.sin(radians), np.cos(radians)])
    (sine, cosine), *_ = np.linalg.lstsq(basis, np.array(means), rcond=None)
    lag = -math.degrees(math.atan2(cosine, sine))
    fitted = basis @ np.array([sine, cosine])
    rows = [(angle, mean, fit, 100 * (mean - fit) / full_scale)
            for angle, mean, fit in zip(angles, means, fitted)]
    return rows, lag, math.hypot(sine, cosine) / full_scale


def step(compiled, folder):
    """Output after the envelope reverses, raw and as a sliding carrier-period mean."""
    vectors = model_run.run_model(compiled, folder, "step")
    time, diff = measure.differential(vectors)
    reversal = measure.FUNCTION_STEP
    rows = []
    for moment in np.arange(reversal - 2e-4, reversal + 1e-3 + 1e-9, 2e-6):
        raw = float(np.interp(moment, time, diff))
        mean = measure.period_mean(time, diff, moment) if moment - measure.PERIOD >= time[0] else float("nan")
        rows.append((1e6 * (moment - reversal), raw, mean))
    final = measure.period_mean(time, diff, reversal + 2e-3)
    plus = measure.period_mean(time, diff, reversal)
    # ripple over the last two carrier periods before the reversal, settled at +1
    window = (time > reversal - 2 * measure.PERIOD) & (time <= reversal)
    second = np.exp(-2j * math.pi * 2e4 * (time[window] - measure.TLO1))
    ripple = {"peak_to_peak": float(np.ptp(diff[window])),
              "second_harmonic": float(2 * abs(np.mean((diff[window] - plus) * second))), "mean": plus}
    one_ms = measure.period_mean(time, diff, reversal + 1e-3)
    settle = 100 * (one_ms - final) / ((plus - final) / 2)
    return rows, settle, ripple


def rejection_db(fundamental, gain):
    """Fundamental over harmonic gain in dB, at most FLOOR_DB where the harmonic vanishes."""
    if fundamental <= 0:
        raise measure.MeasureError("no fundamental gain")
    if gain <= fundamental * 10 ** (-FLOOR_DB / 20):
        return FLOOR_DB
    return 20 * math.log10(fundamental / gain)


def write_csv(path, header, rows, generated=GENERATED):
    with open(path, "w") as handle:
        handle.write(generated)
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join("%.6g" % value for value in row) + "\n")


def main(argv):
    if len(argv) != 4:
        print("usage: model_records.py PARAMS OUTDIR WORK", file=sys.stderr)
        return 2
    params_path, outdir, work = argv[1:]
    os.makedirs(outdir, exist_ok=True)
    os.makedirs(work, exist_ok=True)
    try:
        parameters = read_parameters(params_path)
        compiled = model_run.compile_model(ROOT, work, parameters)
        gains = order_gains(compiled, work)
        turn, lag, turn_scale = rotation(compiled, work, gains[1])
        settling, settle_pct, ripple = step(compiled, work)
    except (measure.MeasureError, OSError) as error:
        print("model_records.py: %s" % error, file=sys.stderr)
        return 1

    order_rows = [(order, gains[order], rejection_db(gains[1], gains[order])) for order in ORDERS]
    write_csv(os.path.join(outdir, "model_orders.csv"), ["order", "gain_vv", "rejection_db"], order_rows)
    write_csv(os.path.join(outdir, "model_rotation.csv"), ["angle_deg", "output_v", "fitted_v", "residual_pct_fs"], turn)
    write_csv(os.path.join(outdir, "model_step.csv"), ["time_us", "output_v", "period_mean_v"], settling)

    lines = [GENERATED.strip(), "parameters from the model bench at tt (%s)" % params_path]
    lines += ["%s = %.6g" % item for item in parameters.items()]
    lines.append("fundamental gain = %.5f V/V" % gains[1])
    for order, _, rejection in order_rows[1:]:
        verdict = ""
        if order in REJECTED:
            verdict = "  met (at least 34 dB)" if rejection >= 34 else "  MISSED (at least 34 dB)"
        lines.append("order %2d rejection = %.2f dB%s" % (order, rejection, verdict))
    worst = max(abs(row[3]) for row in turn)
    lines.append("turn at %g Hz with %.0f %% 3rd and %.0f %% 5th in the winding: lag %.3f deg, amplitude %.5f of "
                 "the fundamental gain, worst residual %.4f %% of full scale"
                 % (ROTATION_HZ, 100 * WINDING_H3, 100 * WINDING_H5, lag, turn_scale, worst))
    lines.append("ripple at full scale: %.4f V peak to peak about a mean of %.4f V, %.4f V amplitude at twice "
                 "the carrier" % (ripple["peak_to_peak"], ripple["mean"], ripple["second_harmonic"]))
    lines.append("settling 1 ms after a full-scale reversal = %.4f %% (at most 1 %%: %s)"
                 % (settle_pct, "met" if abs(settle_pct) <= 1 else "MISSED"))
    with open(os.path.join(outdir, "model_records.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
