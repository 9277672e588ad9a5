#!/usr/bin/env python3
"""Phase margin, unity-gain frequency and DC loop gain of the complement generator."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ikaringmod import loop, measure, waves  # noqa: E402


def fail(message):
    sys.exit(f"cg_loop: {message}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    folder = Path(folder)

    try:
        voltage = waves.read_wrdata(folder / "cg_loop_voltage.txt", complex_data=True,
                                    names=["v(driven)", "v(vtp)"])
        current = waves.read_wrdata(folder / "cg_loop_current.txt", complex_data=True,
                                    names=["i(vinj)", "i(vsense)"])
    except waves.WaveError as error:
        fail(str(error))
    if "transient op" in (folder / "run.log").read_text().lower():
        fail("the operating point fell back to a transient one")

    frequency = voltage["frequency"]
    if not np.array_equal(frequency, current["frequency"]):
        fail("the two injections were swept over different frequencies")

    try:
        gain = loop.double_injection(frequency, voltage["v(driven)"], voltage["v(vtp)"],
                                     current["i(vsense)"], current["i(vinj)"])
        margin = measure.phase_margin(frequency, gain)
        dc_gain = loop.low_frequency_gain_db(frequency, gain)
    except measure.MeasureError as error:
        fail(str(error))

    print(f"phase_margin_deg = {margin.margin_deg:.4g}")
    print(f"gbw_mhz = {margin.unity_frequency * 1e-6:.4g}")
    print(f"dc_gain_db = {dc_gain:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
