#!/usr/bin/env python3
"""Decision time, wrong and cleared decisions, power and passing range of the comparator bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ikaringmod import decision, waves  # noqa: E402

COMPARATORS = 8
CAPTURE = 2e-9      # s, falling clock edge after the sampling edge
SETTLE = 0.5e-9     # s, allowed for the clear after clk_en falls
MARGIN = 0.3        # V, the specified range stops this far from either rail
LARGE = 204e-9      # s, start of the program of large previous inputs


def fail(message):
    sys.exit(f"comparator: {message}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is not set")

    outputs = [f"q{k}" for k in range(COMPARATORS)]
    names = ["clk_src", "clk_en", *outputs,
             *[f"d{k}" for k in range(COMPARATORS)], *[f"l{k}" for k in range(COMPARATORS)],
             "sp0", "p0", "sn0", "n0", "i(vsa)", "i(vck)"]
    try:
        waves.read_log_values(Path(folder) / "run.log", names=["cin_ff"])
        record = waves.read_wrdata(Path(folder) / "comparator.txt", names=names)
    except waves.WaveError as error:
        fail(str(error))
    time = record["time"]

    try:
        edges = decision.sampling_edges(time, record["clk_src"], record["clk_en"], vdd)
        cases = []
        for k in range(COMPARATORS):
            cases += decision.judge(time, record[f"q{k}"], record[f"d{k}"], record[f"l{k}"],
                                    edges, vdd, CAPTURE)
        cleared = decision.cleared_errors(time, [record[name] for name in outputs],
                                          record["clk_en"], vdd, SETTLE)

        # whole periods of decisions, up to the first clear
        steps = np.diff(edges)
        period = float(np.median(steps))
        run = int(np.argmax(steps > 1.5 * period)) if np.any(steps > 1.5 * period) else steps.size
        start, stop = edges[0], edges[run]
        comparators = decision.mean_power(time, [record["i(vsa)"]], vdd, start, stop)
        clock = decision.mean_power(time, [record["i(vck)"]], vdd, start, stop)
    except decision.DecisionError as error:
        fail(str(error))

    # the specified range, and the levels outside it that show the margin
    inside = [case for case in cases if MARGIN - 1e-3 <= case.level <= vdd - MARGIN + 1e-3]
    if not inside:
        fail("no case lies in the specified common-mode range")
    times = [case.decide for case in inside if case.decide is not None]
    if not times:
        fail("no decision in the specified range changed q")
    wrong = sum(not case.correct for case in inside)
    outside = sum(not case.correct for case in cases) - wrong
    span = decision.passing_range([case.level for case in cases], [case.correct for case in cases], 0.5 * vdd)

    # kickback at one input pin of comparator 0, against its source, while deciding 1 mV
    enabled = np.zeros(time.size, dtype=bool)
    for edge in edges[edges < LARGE]:
        enabled |= (time >= edge) & (time <= edge + CAPTURE)
    kick_p = record["p0"][enabled] - record["sp0"][enabled]
    kick_n = record["n0"][enabled] - record["sn0"][enabled]

    # 1 mV after +-0.3 V and rail inputs, pairs apart in common mode
    late = [case for case in cases if case.edge > LARGE]
    if not late:
        fail("no case in the large-input program")
    late_times = [case.decide for case in late if case.decide is not None]

    print(f"cases = {len(inside)}")
    print(f"decide_ns = {1e9 * max(times):.4f}")
    print(f"wrong_decisions = {wrong}")
    print(f"wrong_outside_range = {outside}")
    print(f"cleared_errors = {cleared}")
    print(f"large_program_cases = {len(late)}")
    print(f"large_program_wrong = {sum(not case.correct for case in late)}")
    if late_times:
        print(f"large_program_decide_ns = {1e9 * max(late_times):.4f}")
    print(f"comparators_uw = {1e6 * comparators:.3f}")
    print(f"clkbuf_uw = {1e6 * clock:.3f}")
    print(f"power_uw = {1e6 * (comparators + clock):.3f}")
    if span is not None:
        print(f"cm_low_v = {span[0]:.4f}")
        print(f"cm_high_v = {span[1]:.4f}")
    print(f"kickback_mv = {1e3 * np.abs(kick_p).max():.4f}")
    print(f"kickback_diff_mv = {1e3 * np.abs(kick_p - kick_n).max():.4f}")
    if span is None:
        fail("no common-mode range about mid-supply passes")


if __name__ == "__main__":
    main()
