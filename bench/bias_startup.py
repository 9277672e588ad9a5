#!/usr/bin/env python3
"""Reference start-up error after each supply ramp and the pwr_en step."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ikaringmod import loop, measure, waves  # noqa: E402

READ_AFTER = 2e-6   # s after the supply or pwr_en is up
TOLERANCE = 0.05

# Below this the op has found the zero-current state, not the reference.
LEAST_OPERATING_CURRENT = 1e-6

CASES = ("ramp_short", "ramp_long", "enable")


def fail(message):
    sys.exit(f"bias_startup: {message}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    folder = Path(folder)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is not set")

    log = folder / "run.log"
    try:
        values = waves.read_log_values(log, names=[f"op_{case}_ua" for case in CASES])
        record = waves.read_wrdata(
            folder / "bias_startup.txt",
            names=[f"i(vmeter_{case})" for case in CASES] + ["vdd_ramp_short", "vdd_ramp_long", "pwr_en"])
    except waves.WaveError as error:
        fail(str(error))
    if "transient op" in log.read_text().lower():
        fail("an operating point fell back to a transient one")

    time = record["time"]
    try:
        # the instant each case is powered up
        starts = {
            "ramp_short": time[np.argmax(record["vdd_ramp_short"] >= vdd * (1 - 1e-6))],
            "ramp_long": time[np.argmax(record["vdd_ramp_long"] >= vdd * (1 - 1e-6))],
            "enable": measure.crossings(time, record["pwr_en"], 0.5 * vdd, rising=True),
        }
        if np.size(starts["enable"]) != 1:
            fail(f"pwr_en rises {np.size(starts['enable'])} times, not once")
        starts["enable"] = float(starts["enable"][0])
        for case in ("ramp_short", "ramp_long"):
            if record[f"vdd_{case}"].max() < vdd * (1 - 1e-6):
                fail(f"the {case} supply never reaches {vdd} V")

        errors = {}
        for case in CASES:
            operating_point = values[f"op_{case}_ua"] * 1e-6
            if operating_point < LEAST_OPERATING_CURRENT:
                fail(f"{case}: operating point gives {operating_point * 1e6:.3g} uA, the zero-current state")
            errors[case] = measure.startup_error(
                time, record[f"i(vmeter_{case})"], starts[case] + READ_AFTER, operating_point)

    except measure.MeasureError as error:
        fail(str(error))

    for case in CASES:
        print(f"{case}_error_pct = {errors[case]:.4g}")

    # A reference that never settles has no settling time, but its error
    # still stands and fails the row.
    try:
        settle = loop.settling_time(time, record["i(vmeter_enable)"], values["op_enable_ua"] * 1e-6,
                                    TOLERANCE, starts["enable"])
        print(f"enable_settle_ns = {settle * 1e9:.4g}")
    except measure.MeasureError as error:
        print(f"bias_startup: no settling time after the pwr_en step: {error}", file=sys.stderr)
    print(f"error_pct = {max(errors.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
