#!/usr/bin/env python3
"""Plots of the datasheet from the model's records and signoff's spec values.

Usage: datasheet_plots.py RECORDS OUTDIR TABLE
       datasheet_plots.py --copy SOURCE TARGET [RUN]   (a values file into the records, marked as
                                                        copied, with the run that made it)

TABLE is the reStructuredText table of characteristics that the datasheet includes.
"""
import csv
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
GAIN_LIMITS = (4.5, 7.5)
REJECTION_LIMIT = 34.0
RATIO_LIMITS = (1.38572, 1.44228)
SIZE = (5.0, 3.2)
DPI = 100


class PlotError(Exception):
    pass


def rows(path):
    """CSV rows as dictionaries, with the leading comment lines left out."""
    if not os.path.exists(path):
        raise PlotError("missing record " + path)
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if not table:
        raise PlotError("no rows in " + path)
    return table


def number(row, name, path):
    try:
        return float(row[name])
    except (KeyError, TypeError, ValueError):
        raise PlotError("%s: %s is not a number in %s" % (path, name, row))


def spec_values(path, name):
    """{corner: [values]} of one row, samples under their corner."""
    values = {}
    for row in rows(path):
        if row["row"] != name:
            continue
        corner = row["where"].split()[0]
        values.setdefault(corner, []).append(number(row, "value", path))
    if not values:
        raise PlotError("row %s is not in %s" % (name, path))
    return values


def netlists(path, name):
    return sorted({row["netlist"] for row in rows(path) if row["row"] == name})


def finish(figure, axes, target):
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def gain_plot(values_path, target):
    gains = spec_values(values_path, "gain")
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        if corner not in gains:
            raise PlotError("gain has no value at " + corner)
        axes.plot([index] * len(gains[corner]), gains[corner], "o", color="C0")
    for limit in GAIN_LIMITS:
        axes.axhline(limit, color="C3", linestyle="--")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_xlim(-0.5, len(CORNERS) - 0.5)
    axes.set_ylabel("conversion gain (dB)")
    kinds = ", ".join(NETLIST_WORDS.get(kind, kind) for kind in netlists(values_path, "gain"))
    axes.set_title("Conversion gain over corners (%s)" % kinds, fontsize=10)
    finish(figure, axes, target)


def rejection_plot(orders_path, values_path, target):
    orders = rows(orders_path)
    figure, axes = plt.subplots(figsize=SIZE)
    order = [number(row, "order", orders_path) for row in orders[1:]]
    rejection = [number(row, "rejection_db", orders_path) for row in orders[1:]]
    axes.bar(order, rejection, color="C0", label="model, tt")
    for harmonic in (3, 5):
        measured = spec_values(values_path, "hr%d" % harmonic)
        points = [value for corner in CORNERS for value in measured.get(corner, [])]
        axes.plot([harmonic] * len(points), points, "o", color="C1", markersize=4,
                  label="transistors, corners and samples" if harmonic == 3 else None)
    axes.axhline(REJECTION_LIMIT, color="C3", linestyle="--", label="34 dB")
    axes.set_xticks(range(2, 16))
    axes.set_xlabel("harmonic order")
    axes.set_ylabel("rejection (dB)")
    axes.set_ylim(0, 125)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title("Rejection against harmonic order")
    finish(figure, axes, target)


def settling_plot(step_path, target):
    table = rows(step_path)
    time = [number(row, "time_us", step_path) for row in table]
    raw = [number(row, "output_v", step_path) for row in table]
    mean = [number(row, "period_mean_v", step_path) for row in table]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time, raw, color="C0", linewidth=0.6, label="outp - outn")
    axes.plot(time, mean, color="C1", label="carrier-period mean")
    axes.set_xlabel("time after the envelope reverses (us)")
    axes.set_ylabel("differential output (V)")
    axes.legend(fontsize=7)
    axes.set_title("Envelope reversal, model at tt")
    finish(figure, axes, target)


def ratio_plot(samples_path, target):
    ratios = spec_values(samples_path, "test_ratio_samples").get("tt", [])
    if len(ratios) < 2:
        raise PlotError("fewer than two test-mode samples in " + samples_path)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(ratios, bins=12, color="C0")
    for limit in RATIO_LIMITS:
        axes.axvline(limit, color="C3", linestyle="--")
    axes.set_xlabel("middle-to-outer gain ratio")
    axes.set_ylabel("count (both outer paths)")
    axes.set_title("Test-mode ratio, %d values over mismatch at tt" % len(ratios))
    finish(figure, axes, target)


def pair_angle_plot(turns_path, angles_path, target):
    """The model's angle error over a turn at 50 Hz about its lag, each tt sample's gains and offsets,
    with the transistor pair's error at its bench's eight static angles."""
    turns = [row for row in rows(turns_path) if number(row, "rate_hz", turns_path) == 50]
    if not turns:
        raise PlotError("no 50 Hz turn in " + turns_path)
    figure, axes = plt.subplots(figsize=SIZE)
    samples = sorted({number(row, "sample", turns_path) for row in turns})
    for index, sample in enumerate(samples):
        chosen = [row for row in turns if number(row, "sample", turns_path) == sample]
        errors = [number(row, "error_arcmin", turns_path) for row in chosen]
        lag = sum(errors) / len(errors)
        axes.plot([number(row, "angle_deg", turns_path) for row in chosen], [error - lag for error in errors],
                  color="C0", linewidth=0.6, label="model, 50 Hz turn less its lag" if index == 0 else None)
    static = rows(angles_path)
    axes.plot([number(row, "angle_deg", angles_path) for row in static],
              [number(row, "error_arcmin", angles_path) for row in static], "o", color="C1", markersize=3,
              label="transistors, static angles")
    axes.set_xticks(range(0, 361, 45))
    axes.set_xlabel("rotor angle (deg)")
    axes.set_ylabel("angle error (arcmin)")
    axes.legend(fontsize=7)
    axes.set_title("Pair angle error, %d draws at tt" % len(samples))
    finish(figure, axes, target)


CONFIGS = ("signoff/hrd.limits.toml", "signoff/hrd.toml")
# rows whose figures do not come from the channel's netlists
ROW_SOURCES = {"model_agreement": "model against schematic blocks and extracted core",
               "model_": "model, parameters from schematic blocks and extracted core",
               "seq_": "RTL and synthesised gates", "flow_": "routed layout",
               "gm_outer_pair": "schematic of hrd_gm alone"}
NETLIST_WORDS = {"schematic": "schematic blocks, extracted core", "layout": "extracted", "model": "model"}


def limits(root):
    """Every row of the channel's configuration: {name: spec table}, in file order."""
    table = {}
    for name in CONFIGS:
        path = os.path.join(root, name)
        if not os.path.exists(path):
            raise PlotError("missing configuration " + path)
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                table[spec["name"]] = spec
    return table


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append("at least %g" % spec["min"])
    if "max" in spec:
        parts.append("at most %g" % spec["max"])
    return ", ".join(parts) + (" (stretch)" if spec.get("stretch") else "")


def characteristics(values_path, root, target):
    """Least, typical (tt, no mismatch) and greatest value of every row that the run printed."""
    table = rows(values_path)
    specs = limits(root)
    lines = [".. written by scripts/datasheet_plots.py from %s; do not edit" % os.path.basename(values_path), "",
             ".. list-table::", "   :header-rows: 1", ""]
    header = ("Characteristic", "Least", "Typical", "Greatest", "Unit", "Limit", "Netlist")
    lines.append("   * - " + "\n     - ".join(header))
    for name, spec in specs.items():
        found = [row for row in table if row["row"] == name]
        if not found:
            continue
        numbers = [number(row, "value", values_path) for row in found]
        typical = [number(row, "value", values_path) for row in found if row["where"] == "tt"]
        kinds = sorted({NETLIST_WORDS.get(row["netlist"], row["netlist"]) for row in found})
        for prefix, words in ROW_SOURCES.items():
            if name.startswith(prefix):
                kinds = [words]
        cells = (spec.get("about", name), "%.4g" % min(numbers), "%.4g" % typical[0] if typical else "",
                 "%.4g" % max(numbers), spec.get("unit", ""), limit_text(spec), ", ".join(kinds))
        lines.append("   * - " + "\n     - ".join(cells))
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def copy(source, target, run=None):
    if not os.path.exists(source):
        raise PlotError("missing " + source)
    with open(source) as handle:
        text = handle.read()
    if not re.match(r"^row,where,value", text):
        raise PlotError("%s is not a spec values file" % source)
    with open(target, "w") as handle:
        handle.write("# copied from %s by scripts/datasheet_plots.py; do not edit\n" % source)
        if run:
            handle.write("# %s\n" % run)
        handle.write(text)


def main(argv):
    try:
        if len(argv) in (4, 5) and argv[1] == "--copy":
            copy(*argv[2:])
            return 0
        if len(argv) != 4:
            print(__doc__.strip(), file=sys.stderr)
            return 2
        records, outdir, table = argv[1:]
        os.makedirs(outdir, exist_ok=True)
        values = os.path.join(records, "signoff_values.csv")
        gain_plot(values, os.path.join(outdir, "gain_corners.png"))
        rejection_plot(os.path.join(records, "model_orders.csv"), values, os.path.join(outdir, "rejection_orders.png"))
        settling_plot(os.path.join(records, "model_step.csv"), os.path.join(outdir, "settling.png"))
        ratio_plot(values, os.path.join(outdir, "testmode_ratio.png"))
        pair_angle_plot(os.path.join(records, "pair_turns.csv"), os.path.join(records, "pair_angles.csv"),
                        os.path.join(outdir, "pair_angle.png"))
        characteristics(values, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."), table)
    except PlotError as error:
        print("datasheet_plots.py: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
