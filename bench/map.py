#!/usr/bin/env python3
"""Ring frequency against vtp at one input, and the complement generator's operating point."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ikaringmod import ring_map, tuning, waves  # noqa: E402

RELEASE = 7.1e-9
# the deck's full run length, less rounding
LONGEST = 279e-9

NUMBER = r"([-+0-9.eE]+)"
CG_LINE = re.compile(rf"^cg vdd {NUMBER} vin {NUMBER} vtp {NUMBER} replica {NUMBER} rep_top {NUMBER}\s*$")
POINT_LINE = re.compile(rf"^map point (\d+) vtp {NUMBER} stop {NUMBER} edges {NUMBER}\s*$")
TRAN_LINE = re.compile(rf"^Transient analysis time = {NUMBER}")
COUNT_LINE = re.compile(r"^map points (\d+)\s*$")


def fail(message):
    sys.exit(f"map: {message}")


def environment(name):
    value = os.environ.get(name)
    if value is None:
        fail(f"{name} is not set")
    return value


def read_log(path):
    """Operating point, the vtp of every written point and the CPU seconds spent on it."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        fail(str(error))
    operating, points, count = None, [], None
    # ngspice reports the analysis time summed over the runs so far
    spent, reported = 0.0, 0.0
    for line in lines:
        if match := CG_LINE.match(line):
            operating = [float(value) for value in match.groups()]
        elif match := TRAN_LINE.match(line):
            total = float(match.group(1))
            spent += total - reported if total >= reported else total
            reported = total
        elif match := POINT_LINE.match(line):
            points.append((int(match.group(1)), float(match.group(2)), float(match.group(3)), spent))
            spent = 0.0
        elif match := COUNT_LINE.match(line):
            count = int(match.group(1))
    if operating is None:
        fail("no complement-generator operating point in run.log")
    if count is None or not points:
        fail("the vtp loop did not finish in run.log")
    if [point[0] for point in points] != list(range(len(points))):
        fail("map points are missing or out of order in run.log")
    return operating, points


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    try:
        vdd = float(environment("SIGNOFF_VDD"))
        temp = float(environment("SIGNOFF_TEMP"))
        vin = float(environment("SIGNOFF_VIN"))
    except ValueError:
        fail("SIGNOFF_VDD, SIGNOFF_TEMP or SIGNOFF_VIN is not a number")
    corner = environment("SIGNOFF_CORNER")

    (_, vin_node, vtp_cg, replica, rep_top), points = read_log(folder / "run.log")
    rows = []
    print(f"{corner}, {temp:g} C, vin {vin:.3f} V (node {vin_node:.4f} V): complement generator vtp "
          f"{vtp_cg:.4f} V, replica {vdd - replica:.4f} V below vdd")
    print("  vtp (V)   f (MHz)   periods   CPU (s)")
    cpu = 0.0
    for index, vtp, stop, seconds in points:
        cpu += seconds
        try:
            record = waves.read_wrdata(folder / f"map_{index}.txt", names=["phi0"])
        except (waves.WaveError, OSError) as error:
            fail(str(error))
        try:
            periods = tuning.whole_periods(record["time"], record["phi0"], 0.5 * vdd, RELEASE,
                                           rearm=0.3 * vdd, skip=1, minimum=3)
        except tuning.TuningError:
            # A run at full length without three periods ends the column. A
            # shorter one was sized from an edge count that kickback or the
            # start-up misled, so the point is left out and the column goes on.
            full = stop >= LONGEST
            print(f"  {vtp:7.3f}   {'below' if full else 'short'}     -         {seconds:7.1f}")
            rows.append(ring_map.Sample(vin, vtp, None, below=full))
            if full:
                break
            continue
        print(f"  {vtp:7.3f}   {periods.frequency * 1e-6:7.3f}   {periods.periods:7d}   {seconds:7.1f}")
        rows.append(ring_map.Sample(vin, vtp, periods.frequency))

    operating = ring_map.OperatingPoint(vin, vin_node, vtp_cg, vdd - replica, rep_top - replica)
    try:
        ring_map.write_column(folder / "map.csv", corner, vdd, temp, operating, rows)
    except ring_map.RingMapError as error:
        fail(str(error))

    measured = [row.frequency for row in rows if row.frequency is not None]
    if not measured:
        fail("no vtp point oscillated above the range floor")
    print(f"map_points = {len(measured)}")
    print(f"map_fmax_mhz = {max(measured) * 1e-6:.5g}")
    print(f"map_vtp_cg_v = {vtp_cg:.4g}")
    print(f"map_vrep_v = {vdd - replica:.4g}")
    print(f"map_cpu_s = {cpu:.4g}")
    print(f"map_cpu_per_point_s = {cpu / len(rows):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
