#!/usr/bin/env python3
"""Checks that the power-down run really was powered down."""

import sys

import chip_waves
from ikaringmod import waves


def main():
    folder = chip_waves.run_dir()
    vdd = chip_waves.supply()
    try:
        values = waves.read_log_values(folder / "run.log", names=["idd_ua", "pwr_en_max", "run_max"])
    except waves.WaveError as error:
        sys.exit(f"powerdown: {error}")

    # a current read with the analog part awake would be no power-down figure
    for name in ("pwr_en_max", "run_max"):
        if values[name] > 0.1 * vdd:
            sys.exit(f"powerdown: {name} reached {values[name]:.3f} V with en low")
    return 0


if __name__ == "__main__":
    sys.exit(main())
