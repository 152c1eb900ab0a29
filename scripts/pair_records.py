#!/usr/bin/env python3
"""Angle records of the pair's model: a full electrical turn at each rotation rate, with the
winding's odd harmonics, for the gains and offsets of each sample of the pair bench at tt.

Usage: pair_records.py PAIR_PARAMS RUNS OUTDIR WORK [RUN], where PAIR_PARAMS is the
model_pair_params.txt that the model bench wrote at tt, RUNS the pair bench's folder
of one sign-off run (its tt_sample_N/post.log files) and RUN words that name that run.  Writes CSV files and a summary
to OUTDIR, with the transistor pair's error at each of its bench's angles, and the
model's runs to WORK.
"""
import glob
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import model_run  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_records  # noqa: E402

RATES_HZ = (50.0, 1000.0)
WINDING_H3 = 0.05
WINDING_H5 = 0.03
LEAD = 0.3e-3
ANGLE_ROW_ARCMIN = 30.0
SIDES = ("SIN", "COS")
PARAMS = ("GM_A", "GM_B", "GM_C", "RT", "FP", "VOCM", "VOS")
SAMPLE_FIGURES = ("sin_gain_vv", "cos_gain_vv", "sin_offset_mv", "cos_offset_mv")
ANGLE_FIGURES = tuple("err_%d_arcmin" % angle for angle in sorted(measure.PAIR_ANGLES))
GENERATED = "# written by scripts/pair_records.py (make pair-records); do not edit\n"
WORKERS = 4


def read_pair_parameters(path):
    values = measure.read_values(path)
    names = ["%s_%s" % (side, name) for side in SIDES for name in PARAMS]
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError("%s has no %s" % (path, ", ".join(missing)))
    return {name: values[name] for name in names}


def read_samples(runs):
    """Each tt sample's gains and offsets, in sample order."""
    folders = glob.glob(os.path.join(runs, "tt_sample_*"))
    numbered = sorted((int(re.search(r"(\d+)$", folder).group(1)), folder) for folder in folders)
    if not numbered:
        raise measure.MeasureError("no tt samples in " + runs)
    samples = []
    for number, folder in numbered:
        values = measure.read_values(os.path.join(folder, "post.log"))
        missing = [name for name in SAMPLE_FIGURES + ANGLE_FIGURES if name not in values]
        if missing:
            raise measure.MeasureError("sample %d printed no %s" % (number, ", ".join(missing)))
        samples.append((number, {name: values[name] for name in SAMPLE_FIGURES + ANGLE_FIGURES}))
    return samples


def sample_parameters(nominal, model_gains, sample):
    """The nominal model with each channel's transimpedance scaled to the sample's gain and its
    offset set to the sample's."""
    parameters = dict(nominal)
    for side in SIDES:
        low = side.lower()
        parameters[side + "_RT"] = nominal[side + "_RT"] * sample[low + "_gain_vv"] / model_gains[low + "_gain_vv"]
        parameters[side + "_VOS"] = 1e-3 * sample[low + "_offset_mv"]
    return parameters


def turn_errors(time, sin_diff, cos_diff, rate):
    """Angle error of each carrier period over one turn, against the angle at the period's middle.

    Returns (angles, errors in arcmin)."""
    periods = int(round(1 / rate / measure.PERIOD))
    angles, errors = [], []
    for index in range(1, periods + 1):
        end = measure.TLO1 + LEAD + index * measure.PERIOD
        middle = end - measure.PERIOD / 2 - measure.TLO1 - LEAD
        true = 360 * rate * middle
        measured = math.degrees(math.atan2(measure.period_mean(time, sin_diff, end),
                                           measure.period_mean(time, cos_diff, end)))
        angles.append(true)
        errors.append(60 * measure.wrapped_degrees(measured - true))
    if len(errors) < 8:
        raise measure.MeasureError("too few periods in the turn")
    return angles, errors


def lag_and_residual(errors):
    """The mean error, which the channels' common delay sets, and the worst error about it."""
    lag = float(np.mean(errors))
    return lag, max(abs(error - lag) for error in errors)


def one_turn(compiled, work, rate, label):
    vectors = model_run.run_model(compiled, work, "turn", "+rate=%g" % rate, "+h3=%g" % WINDING_H3,
                                  "+h5=%g" % WINDING_H5, label=label)
    return turn_errors(*measure.pair_differentials(vectors), rate)


def verdict(error):
    return "%s against %.0f arcmin" % ("met" if abs(error) <= ANGLE_ROW_ARCMIN else "MISSED", ANGLE_ROW_ARCMIN)


def write_csv(path, header, rows):
    model_records.write_csv(path, header, rows, GENERATED)


def main(argv):
    if len(argv) not in (5, 6):
        print("usage: pair_records.py PAIR_PARAMS RUNS OUTDIR WORK [RUN]", file=sys.stderr)
        return 2
    params_path, runs, outdir, work = argv[1:5]
    run_name = argv[5] if len(argv) == 6 else runs
    os.makedirs(outdir, exist_ok=True)
    os.makedirs(work, exist_ok=True)
    try:
        nominal = read_pair_parameters(params_path)
        samples = read_samples(runs)
        compiled = model_run.compile_model(ROOT, work, nominal, "hrd_pair_run", model_run.PAIR_SOURCES)
        model_gains = measure.pair_gain_figures(*measure.pair_differentials(
            model_run.run_model(compiled, work, "gain", label="pair_gain")))

        jobs = []
        for number, sample in samples:
            sample_work = os.path.join(work, "sample_%d" % number)
            os.makedirs(sample_work, exist_ok=True)
            parameters = sample_parameters(nominal, model_gains, sample)
            compiled_sample = model_run.compile_model(ROOT, sample_work, parameters, "hrd_pair_run",
                                                      model_run.PAIR_SOURCES)
            for rate in RATES_HZ:
                jobs.append((number, rate, compiled_sample, sample_work))
        with ThreadPoolExecutor(WORKERS) as pool:
            turns = list(pool.map(lambda job: one_turn(job[2], job[3], job[1], "turn_%g" % job[1]), jobs))
    except (measure.MeasureError, OSError) as error:
        print("pair_records.py: %s" % error, file=sys.stderr)
        return 1

    lines = [GENERATED.strip(),
             "pair model at tt (%s), each channel's gain and offset from the pair bench's samples of %s"
             % (params_path, run_name),
             "turns with %.0f %% 3rd and %.0f %% 5th harmonic in both windings; angle error of each carrier"
             " period against the angle at its middle" % (100 * WINDING_H3, 100 * WINDING_H5)]
    rows = []
    summary = []
    for (number, rate, _, _), (angles, errors) in zip(jobs, turns):
        lag, residual = lag_and_residual(errors)
        worst = max(errors, key=abs)
        rows.extend((number, rate, angle, error) for angle, error in zip(angles, errors))
        summary.append((number, rate, worst, lag, residual))
        lines.append("sample %2d at %6g Hz: worst error %7.2f arcmin (%s), lag %7.2f arcmin, worst about the lag"
                     " %6.2f arcmin (%s)" % (number, rate, worst, verdict(worst), lag, residual, verdict(residual)))
    for rate in RATES_HZ:
        chosen = [row for row in summary if row[1] == rate]
        lines.append("at %g Hz over %d samples: worst error %.2f arcmin, lag %.2f to %.2f arcmin, worst about the"
                     " lag %.2f arcmin" % (rate, len(chosen), max(abs(row[2]) for row in chosen),
                                           min(row[3] for row in chosen), max(row[3] for row in chosen),
                                           max(row[4] for row in chosen)))
    write_csv(os.path.join(outdir, "pair_turns.csv"), ["sample", "rate_hz", "angle_deg", "error_arcmin"], rows)
    static = [(number, angle, sample["err_%d_arcmin" % angle])
              for number, sample in samples for angle in sorted(measure.PAIR_ANGLES)]
    write_csv(os.path.join(outdir, "pair_angles.csv"), ["sample", "angle_deg", "error_arcmin"], static)
    with open(os.path.join(outdir, "pair_records.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
