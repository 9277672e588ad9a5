#!/usr/bin/env python3
"""Charging current of one ring half stage at the corner crossings (make stage-sweep)."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

# process, supply, temperature, passives
POINTS = [
    ("tt", 1.20, 27, "typ"),
    ("ss", 1.08, 0, "wcs"), ("ss", 1.08, 105, "wcs"), ("ss", 1.32, 0, "wcs"), ("ss", 1.32, 105, "wcs"),
    ("ff", 1.08, 0, "bcs"), ("ff", 1.08, 105, "bcs"), ("ff", 1.32, 0, "bcs"), ("ff", 1.32, 105, "bcs"),
]
OUTPUTS = (0.2, 0.5, 0.8)
GAIN = 0.8


def deck(process, vdd, temp, passives, vin, drive, rising):
    # The output is held, so the half stage's own current flows into vout.
    # drive is the pMOS gate drive vdd - vtp at vin = 0.5 V.
    level = 0 if rising else vdd
    vtp = vdd - drive - GAIN * (vin - 0.5)
    steps = " ".join(f"{v}" for v in OUTPUTS)
    return f"""half stage charging current
.lib {MODELS}/cornerMOSlv.lib mos_{process}
.lib {MODELS}/cornerRES.lib res_{passives}
.lib {MODELS}/cornerCAP.lib cap_{passives}
.include {ROOT}/ip/ikaringmod_ring.sp
.temp {temp}
vdd vdd 0 {vdd}
vin in 0 {level}
vtn vtn 0 {vin}
vtp vtp 0 {vtp:.4f}
vrun run 0 {vdd}
vout out 0 0.5
xhalf vdd 0 in out vtn vtp run 0 0 vdd ikaringmod_ring_half
.control
set num_threads=1
foreach level {steps}
  alter vout dc = $level
  op
  let current = abs(i(vout)) * 1e6
  echo "CURRENT $level $&current"
end
.endc
.end
"""


def run(point):
    with tempfile.TemporaryDirectory() as work:
        init = MODELS.parent / ".spiceinit"
        Path(work, ".spiceinit").write_text(init.read_text())
        env = dict(os.environ, PDK="ihp-sg13g2")
        done = subprocess.run(["ngspice", "-b"], input=deck(*point), text=True,
                              capture_output=True, cwd=work, env=env)
    found = re.findall(r"^CURRENT (\S+) (\S+)$", done.stdout, re.M)
    if done.returncode != 0 or len(found) != len(OUTPUTS):
        raise RuntimeError(f"ngspice failed at {point}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return point, [float(value) for _, value in found]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drive", default="0.45,0.55,0.65",
                        help="pMOS gate drive vdd - vtp at vin = 0.5 V, in V, with commas")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    drives = [float(v) for v in args.drive.split(",")]

    points = [(process, vdd, temp, passives, vin, drive, rising)
              for process, vdd, temp, passives in POINTS
              for vin in (0.5, 0.9) for drive in drives for rising in (True, False)]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, points))

    print("process  vdd   temp  vin  drive  vtp    edge     " + "  ".join(f"I(out={v}) uA" for v in OUTPUTS))
    for (process, vdd, temp, _, vin, drive, rising), currents in results:
        edge = "rising" if rising else "falling"
        vtp = vdd - drive - GAIN * (vin - 0.5)
        print(f"{process:7s} {vdd:5.2f} {temp:5d} {vin:5.2f} {drive:5.2f} {vtp:6.3f}  {edge:8s} "
              + "  ".join(f"{c:13.2f}" for c in currents))
    return 0


if __name__ == "__main__":
    sys.exit(main())
