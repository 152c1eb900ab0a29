#!/usr/bin/env python3
"""The channel's real-number model against its transistors at one corner.

Usage: model_run.py, from the project root, as a signoff command bench.  The
summing-stage and core decks give the model's parameters, the model runs the
gain and hr stimuli with the sequencer's RTL in Icarus, and the transistor
channel's gain deck runs here again, so the comparison uses no other bench's
results.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from spicerun import command_main, inline, simulate, with_cells  # noqa: E402

MODEL_SOURCES = ["model/hrd_channel.sv", "model/hrd_channel_run.sv", "rtl/hrd_seq_logic.sv"]
PAIR_SOURCES = ["model/hrd_channel.sv", "model/hrd_pair.sv", "model/hrd_pair_run.sv", "rtl/hrd_seq_logic.sv"]
SUMMING_STAGE = ("RT", "FP", "VOCM", "VOS")
SHORT_GAIN_LINES = ((re.compile(r"^\.param\s+amp=0\.2\s+ton=\{tlo1\+0\.3m\}\s*$"), ".param amp=0.2 ton={tlo1+0.15m}"),
                    (re.compile(r"^tran\s+0\.2u\s+1\.06875m\s+0\s+0\.5u\s*$"), "tran 0.2u 0.51875m 0 0.5u"))
CORE_PARAMS = re.compile(r"^\.param\s+ibgm\s*=\s*\S+\s+vsum\s*=\s*\S+\s*$", re.IGNORECASE)
STEP_DB = 3.0103


def transimpedance(vectors):
    """DC transimpedance and -3 dB frequency of the summing stage's ac run."""
    freq = measure.column(vectors, "frequency")
    real = measure.column(vectors, "real(zt)")
    imag = measure.column(vectors, "imag(zt)")
    magnitude = np.hypot(real, imag)
    if len(freq) < 10 or freq[0] > 10:
        raise measure.MeasureError("the ac run must start at or below 10 Hz")
    rt = float(real[0])
    if rt <= 0:
        raise measure.MeasureError("summing-stage transimpedance is not positive")
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if len(below) == 0:
        raise measure.MeasureError("no -3 dB point in the ac run")
    high = below[0]
    if high == 0:
        raise measure.MeasureError("the ac run starts above the pole")
    # log-linear between the two points about -3 dB
    level = 20 * np.log10(magnitude[high - 1:high + 1] / magnitude[0])
    fraction = (-STEP_DB - level[0]) / (level[1] - level[0])
    pole = math.exp(math.log(freq[high - 1]) + fraction * (math.log(freq[high]) - math.log(freq[high - 1])))
    return rt, pole


def required(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError("%s printed no %s" % (deck, ", ".join(missing)))
    return [values[name] for name in names]


def block_parameters(root, folder, header, netlist):
    """Model parameters from the summing-stage and core decks of this corner."""
    lines = inline(os.path.join(root, "benches", "model_tia.sp"), root)
    simulate(folder, "model_tia", with_cells(lines, header, netlist))
    values = measure.read_values(os.path.join(folder, "model_tia.log"))
    vos, vocm, vsum, ibgm = required(values, ["vos", "vocm", "vsum", "ibgm"], "model_tia")
    rt, pole = transimpedance(measure.load(os.path.join(folder, "model_tia.dat")))

    lines = set_core_params(inline(os.path.join(root, "benches", "model_core.sp"), root), "model_core.sp",
                            ibgm, vsum)
    simulate(folder, "model_core", with_cells(lines, header, netlist))
    values = measure.read_values(os.path.join(folder, "model_core.log"))
    gm_a, gm_b, gm_c = required(values, ["gm_a", "gm_b", "gm_c"], "model_core")
    return {"GM_A": gm_a, "GM_B": gm_b, "GM_C": gm_c, "RT": rt, "FP": pole, "VOCM": vocm, "VOS": vos,
            "IBGM": ibgm, "VSUM": vsum}


def set_core_params(lines, deck, ibgm, vsum):
    found = [index for index, line in enumerate(lines) if CORE_PARAMS.match(line)]
    if len(found) != 1:
        raise measure.MeasureError("%s must hold exactly one line .param ibgm=... vsum=..." % deck)
    lines[found[0]] = ".param ibgm=%.6g vsum=%.6g\n" % (ibgm, vsum)
    return lines


def pair_parameters(root, folder, header, netlist, channel):
    """Both channels' parameters: each core's transconductances from the drawn pair cell's own
    deck, and the summing stage's from the channel's deck, because the two summing stages are the
    same schematic blocks and this bench draws no mismatch."""
    lines = inline(os.path.join(root, "benches", "model_pair_core.sp"), root)
    lines = set_core_params(lines, "model_pair_core.sp", channel["IBGM"], channel["VSUM"])
    simulate(folder, "model_pair_core", with_cells(lines, header, netlist))
    values = measure.read_values(os.path.join(folder, "model_pair_core.log"))
    parameters = {}
    for side in ("SIN", "COS"):
        names = ["%s_gm_%s" % (side.lower(), path) for path in "abc"]
        for path, value in zip("ABC", required(values, names, "model_pair_core")):
            parameters["%s_GM_%s" % (side, path)] = value
        for name in SUMMING_STAGE:
            parameters["%s_%s" % (side, name)] = channel[name]
    return parameters


def compile_model(root, folder, parameters, top="hrd_channel_run", sources=MODEL_SOURCES):
    """The model with these parameters, compiled by Icarus into FOLDER."""
    target = os.path.join(folder, top + ".vvp")
    command = ["iverilog", "-g2012", "-s", top, "-o", target]
    command += ["-P%s.%s=%.9g" % (top, name, value) for name, value in parameters.items()]
    command += [os.path.join(root, source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError("iverilog failed: " + (result.stderr.strip() or result.stdout.strip()))
    return target


def run_model(compiled, folder, stimulus, *plusargs, label=None):
    """One model run; returns the vectors that it wrote."""
    data = os.path.join(folder, "model_%s.dat" % (label or stimulus))
    command = ["vvp", "-n", compiled, "+stimulus=" + stimulus, "+out=" + data] + list(plusargs)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        raise measure.MeasureError("model run %s failed: %s" % (stimulus, result.stdout.strip()[-400:]))
    return measure.load(data)


def model_figures(compiled, folder):
    gain = measure.short_gain(*measure.differential(run_model(compiled, folder, "gain")), "the model's")
    vectors = run_model(compiled, folder, "hr")
    time, diff = measure.differential(vectors)
    outp, outn = measure.column(vectors, "v(outp)"), measure.column(vectors, "v(outn)")
    rejection = measure.hr_figures(time, diff, outp, outn, np.zeros_like(time))
    return {"gain_db": 20 * math.log10(gain), "hr3_db": rejection["hr3_db"], "hr5_db": rejection["hr5_db"]}


def short_gain_deck(lines):
    """The gain bench's deck with the carrier from 0.15 ms after lo1 first rises and the run ending
    0.3 ms later, as the pair's gain deck and the model's gain stimulus have it."""
    lines = list(lines)
    for pattern, replacement in SHORT_GAIN_LINES:
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise measure.MeasureError("gain.sp must hold exactly one line matching %s" % pattern.pattern)
        lines[found[0]] = replacement + "\n"
    return lines


def transistor_gain(root, folder, header, netlist):
    lines = short_gain_deck(inline(os.path.join(root, "benches", "gain.sp"), root))
    simulate(folder, "gain", with_cells(lines, header, netlist))
    gain = measure.short_gain(*measure.differential(measure.load(os.path.join(folder, "gain.dat"))),
                              "the transistor channel's")
    return 20 * math.log10(gain)


def pair_gains(root, folder, header, netlist, parameters):
    """Each channel's gain from the pair's model and from the pair's transistors."""
    compiled = compile_model(root, folder, parameters, "hrd_pair_run", PAIR_SOURCES)
    model = measure.pair_gain_figures(*measure.pair_differentials(
        run_model(compiled, folder, "gain", label="pair_gain")))
    lines = inline(os.path.join(root, "benches", "pair_gain.sp"), root)
    simulate(folder, "pair_gain", with_cells(lines, header, netlist))
    transistors = measure.pair_gain_figures(*measure.pair_differentials(
        measure.load(os.path.join(folder, "pair_gain.dat"))))
    return model, transistors


def write_params(path, parameters):
    with open(path, "w") as handle:
        handle.write("".join("%s = %.9g\n" % item for item in parameters.items()))


def run(root, folder, header, netlist):
    parameters = block_parameters(root, folder, header, netlist)
    write_params(os.path.join(folder, "model_params.txt"), parameters)
    model_parameters = {name: value for name, value in parameters.items() if name not in ("IBGM", "VSUM")}
    figures = model_figures(compile_model(root, folder, model_parameters), folder)
    transistors = transistor_gain(root, folder, header, netlist)
    error = figures["gain_db"] - transistors

    pair = pair_parameters(root, folder, header, netlist, parameters)
    write_params(os.path.join(folder, "model_pair_params.txt"), pair)
    pair_model, pair_transistors = pair_gains(root, folder, header, netlist, pair)
    errors = {"channel": error}
    for side in ("sin", "cos"):
        errors[side] = 20 * math.log10(pair_model[side + "_gain_vv"] / pair_transistors[side + "_gain_vv"])
    worst = max(errors.values(), key=abs)

    # the agreement row takes the worst of the channel and the pair's two channels
    figures.update({"gain_err_db": abs(worst), "gain_err_signed_db": worst,
                    "channel_gain_err_db": errors["channel"], "pair_sin_gain_err_db": errors["sin"],
                    "pair_cos_gain_err_db": errors["cos"], "transistor_gain_db": transistors,
                    "gm_a_us": 1e6 * parameters["GM_A"], "gm_b_us": 1e6 * parameters["GM_B"],
                    "gm_c_us": 1e6 * parameters["GM_C"], "rt_kohm": 1e-3 * parameters["RT"],
                    "pole_khz": 1e-3 * parameters["FP"]})
    return figures


if __name__ == "__main__":
    sys.exit(command_main("model_run.py", run))
