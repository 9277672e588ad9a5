#!/usr/bin/env python3
"""Offset of each comparator, referred to its decision variable, from the input at which its tracking loop settles."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ikaringmod import offset, post, tuning, waves  # noqa: E402

EDGE_COMPARATORS = range(4)
INTERPOLATING = range(4, 8)
# the latch is read this long (s) before the comparator clock falls
STROBE_BEFORE = 20e-12
# the deck's last and finest loop step, mV a clock
FINEST_STEP = 0.125


def fail(message):
    sys.exit(f"offset: {message}")


def pins(k):
    if k in EDGE_COMPARATORS:
        return [(f"x{k}.sp", f"x{k}.sn")]
    return [(f"x{k}.sp1", f"x{k}.sn1"), (f"x{k}.sp2", f"x{k}.sn2")]


def main():
    folder, vdd = post.settings("offset")
    comparators = [*EDGE_COMPARATORS, *INTERPOLATING]
    names = ["clk_src", "clk_sa", "loop_step", *[f"q{k}" for k in comparators]]
    for k in comparators:
        names += [pin for pair in pins(k) for pin in pair]
        names += [f"x{k}.xsa.out_p", f"x{k}.xsa.out_n"]
    try:
        record = waves.read_wrdata(folder / "offset.txt", names=names)
        time = record["time"]
        edges = offset.fine_edges(time, record["clk_src"], record["loop_step"], vdd)
        clocks = tuning.crossings(time, record["clk_src"], 0.5 * vdd, rising=True)
        strobes = tuning.crossings(time, record["clk_sa"], 0.5 * vdd, rising=False) - STROBE_BEFORE
    except (waves.WaveError, tuning.TuningError, offset.OffsetError) as error:
        fail(str(error))
    # loop_step is in mV a clock
    last_step = float(record["loop_step"][-1])
    if abs(last_step - FINEST_STEP) > 1e-6:
        fail(f"the record ends at a step of {last_step:g} mV, before the finest step of {FINEST_STEP:g} mV")
    if edges.size < 8:
        fail(f"{edges.size} clock edges at the finest step, need 8")
    if strobes.size == 0 or strobes[0] < clocks[0]:
        fail("the comparator clock never falls, or falls before the first sampling edge")
    step = last_step * 1e-3

    offsets = []
    missed_total = 0
    for k in comparators:
        levels = [float(np.interp(edges[-1], time, 0.5 * (record[p] + record[n]))) for p, n in pins(k)]
        try:
            variable = offset.decision_variable((record[p], record[n]) for p, n in pins(k))
            missed = offset.undecided(time, record[f"x{k}.xsa.out_p"], record[f"x{k}.xsa.out_n"], strobes, vdd)
        except offset.OffsetError as error:
            fail(f"comparator {k}: {error}")
        if missed.size == strobes.size:
            fail(f"comparator {k} never decided in {strobes.size} clocks, pairs at "
                 f"{', '.join(f'{level:.3f}' for level in levels)} V")
        try:
            settled = offset.settle(time, variable, record[f"q{k}"], edges, vdd, step)
        except offset.OffsetError as error:
            fail(f"comparator {k} has not settled: {error}; undecided at "
                 f"{np.count_nonzero(missed > edges[0])} of {np.count_nonzero(strobes > edges[0])} fine clocks")
        offsets.append(settled.offset)
        missed_total += missed.size

        if k in INTERPOLATING:
            what = (f"of the summed difference (inp1 - inn1) + (inp2 - inn2), pairs at {levels[0]:.3f} and "
                    f"{levels[1]:.3f} V")
        else:
            what = f"of inp - inn at {levels[0]:.3f} V"
        print(f"comparator {k}: offset {settled.offset * 1e3:+.3f} mV {what}, input {settled.low * 1e3:+.3f} "
              f"to {settled.high * 1e3:+.3f} mV over the last {settled.clocks} clocks")
        if missed.size:
            # the input at the sampling edge before each missed decision
            sampled = np.array([clocks[clocks < strobe].max() for strobe in missed])
            distance = np.abs(np.interp(sampled, time, variable) - settled.offset).max()
            print(f"  undecided in {missed.size} of {strobes.size} clocks, at most {distance * 1e3:.3f} mV "
                  f"from the offset")

    worst, rms = offset.worst_and_rms(offsets)
    print(f"offset_max_mv = {worst * 1e3:.4g}")
    print(f"offset_rms_mv = {rms * 1e3:.4g}")
    print(f"undecided_clocks = {missed_total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
