#!/usr/bin/env python3
"""Decision time and wrong decisions of the StrongARM study beside the double-tail."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ikaringmod import decision, post, waves  # noqa: E402

CAPTURE = 2e-9      # s, falling clock edge after the sampling edge
OUTPUTS = {"double_tail": "q_dt", "strongarm_n": "q_sn", "strongarm_p": "q_sp"}


def fail(message):
    sys.exit(f"strongarm: {message}")


def main():
    folder, vdd = post.settings("strongarm")
    try:
        record = waves.read_wrdata(folder / "strongarm.txt",
                                   names=["clk_src", "clk_en", "d", "l", *OUTPUTS.values()])
    except waves.WaveError as error:
        fail(str(error))
    time = record["time"]

    try:
        edges = decision.sampling_edges(time, record["clk_src"], record["clk_en"], vdd)
        for name, output in OUTPUTS.items():
            cases = decision.judge(time, record[output], record["d"], record["l"], edges, vdd, CAPTURE)
            times = [case.decide for case in cases if case.decide is not None]
            print(f"{name}_cases = {len(cases)}")
            print(f"{name}_wrong = {sum(not case.correct for case in cases)}")
            if times:
                print(f"{name}_decide_ns = {1e9 * max(times):.4f}")
    except decision.DecisionError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
