import sys

import logic_figures

TIMING = ["setup_slack_ns.slow", "hold_slack_ns.slow", "setup_slack_ns.fast", "hold_slack_ns.fast",
          "clk_to_lo_ns.slow", "clk_to_lo_ns.fast", "chop_skew_ns.slow", "chop_skew_ns.fast",
          "slew_violations", "capacitance_violations", "antenna_violations", "cell_area_um2", "cells"]

# the pair's flow adds the skew between its two channels' lines
PAIR_TIMING = ["channel_skew_ns.slow", "channel_skew_ns.fast"]


def figures(timing_text, route_drc_text, klayout_drc_text):
    timing = logic_figures.read_figures(timing_text, TIMING)
    pair = [name in timing for name in PAIR_TIMING]
    if any(pair) and not all(pair):
        raise ValueError("the channel skew is given at one corner only")
    route_drc = logic_figures.count_route_violations(route_drc_text)
    klayout_drc = logic_figures.count_klayout_violations(klayout_drc_text)
    checks = [timing["slew_violations"], timing["capacitance_violations"], timing["antenna_violations"]]
    if any(count < 0 or count != int(count) for count in checks):
        raise ValueError("a violation count is not a count")
    results = {
        "slack_slow_ns": min(timing["setup_slack_ns.slow"], timing["hold_slack_ns.slow"]),
        "slack_fast_ns": min(timing["setup_slack_ns.fast"], timing["hold_slack_ns.fast"]),
        "violations": route_drc + klayout_drc + int(sum(checks)),
        "route_drc": route_drc,
        "klayout_drc": klayout_drc,
        "clk_to_lo_slow_ns": timing["clk_to_lo_ns.slow"],
        "clk_to_lo_fast_ns": timing["clk_to_lo_ns.fast"],
        "chop_skew_slow_ns": timing["chop_skew_ns.slow"],
        "chop_skew_fast_ns": timing["chop_skew_ns.fast"],
        "cell_area_um2": timing["cell_area_um2"],
        "cells": int(timing["cells"]),
    }
    if all(pair):
        results["channel_skew_slow_ns"] = timing["channel_skew_ns.slow"]
        results["channel_skew_fast_ns"] = timing["channel_skew_ns.fast"]
    return results


def main(timing_path, route_drc_path, klayout_drc_path):
    texts = []
    for path in (timing_path, route_drc_path, klayout_drc_path):
        with open(path) as file:
            texts.append(file.read())
    for name, value in figures(*texts).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: flow_figures.py TIMING_FIGURES ROUTE_DRC_REPORT KLAYOUT_DRC_DATABASE")
    main(*sys.argv[1:])
