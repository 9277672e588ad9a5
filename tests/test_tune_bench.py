import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
STEP = 50e-12
FREQUENCIES = [40e6 + 12.5e6 * index for index in range(9)]
NAMES = ([f"xanalog.phi{k}" for k in range(8)] + ["xanalog.vtp", "xanalog.clk_sa"]
         + [f"cmp{k}" for k in range(8)] + ["clk_src"]
         + [f"xanalog.xsa{k}.{side}" for k in range(8) for side in ("out_p", "out_n")])


def pulse(time, delay):
    # 0 to VDD, 100 ps edges, 1.9 ns high, every 4 ns, as the bench's clock source
    tau = np.where(time >= delay, (time - delay) % 4e-9, 4e-9)
    rise = np.clip(tau / 100e-12, 0, 1)
    fall = np.clip((tau - 2.0e-9) / 100e-12, 0, 1)
    return VDD * (rise - fall)


def ring(time, frequency, start):
    # phi k lags phi0 by k x 45 deg, and phi0 rises through mid-supply at 0 deg
    angle = 2 * np.pi * frequency * (time - start)
    return [0.5 * VDD * (1 + np.sin(angle - k * np.pi / 4)) for k in range(8)]


def comparator_inputs(phases, comparator):
    stage = comparator % 4
    difference = phases[stage] - phases[stage + 4]
    if comparator >= 4:
        difference = difference + phases[stage + 1] - phases[(stage + 5) % 8]
    return difference


def write_point(path, index, late=None, silent=None):
    """One tune record. late = (comparator, degrees) delays its decisions, silent never fires its latch."""
    frequency = FREQUENCIES[index]
    start = 0.37e-9 * index
    stop = 37.1e-9 + 4.5 / frequency
    time = np.arange(0, stop, STEP)
    phases = ring(time, frequency, start)
    clock = pulse(time, 1.0e-9)
    clock_sa = pulse(time, 1.15e-9)
    edges = 1.2e-9 + 4e-9 * np.arange(int(stop / 4e-9) + 1)

    columns = [*phases, np.full(time.size, 0.4), clock_sa]
    latches = []
    for comparator in range(8):
        shift = late[1] / (360 * frequency) if late and late[0] == comparator else 0.0
        decided = comparator_inputs(ring(edges - shift, frequency, start), comparator) > 0
        # q follows half a nanosecond after each sampling edge, the latch is set
        # from 0.3 ns after the edge until clk_sa falls
        slot = np.searchsorted(edges + 0.5e-9, time, side="right") - 1
        q = np.where(slot >= 0, VDD * decided[np.maximum(slot, 0)], 0.0)
        slot = np.searchsorted(edges, time, side="right") - 1
        since = time - edges[np.maximum(slot, 0)]
        held = (slot >= 0) & (since > 0.3e-9) & (since < 2.0e-9)
        if comparator == silent:
            held[:] = False
        value = decided[np.maximum(slot, 0)]
        columns.append(q)
        latches += [VDD * held * value, VDD * held * ~value]
    columns += [clock, *latches]
    np.savetxt(path, np.column_stack([time, *columns]), fmt="%.9e", header=" ".join(["time", *NAMES]),
               comments="")


def records(folder, **change):
    folder.mkdir()
    for index in range(len(FREQUENCIES)):
        write_point(folder / f"tune_{index}.txt", index, **change)
    return folder


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{VDD}")
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "tune.py")], env=env, capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE)}
    return done, figures


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return post(records(tmp_path_factory.mktemp("tune") / "clean"))


def test_clean_record(clean):
    done, figures = clean
    assert done.returncode == 0, done.stderr
    assert figures["decision_errors"] == 0
    assert figures["undecided_samples"] == 0
    assert figures["decision_dev_deg"] < 0.5
    assert figures["fmin_mhz"] == pytest.approx(40.0, rel=1e-3)
    assert figures["fmax_mhz"] == pytest.approx(140.0, rel=1e-3)
    assert "sampled decision phases, pooled" in done.stdout


def test_a_comparator_a_state_late(tmp_path):
    done, figures = post(records(tmp_path / "late", late=(2, 22.5)))
    assert done.returncode == 0, done.stderr
    assert figures["decision_errors"] > 0
    assert figures["undecided_samples"] == 0
    # only cmp2 is counted at each input
    for counts in re.findall(r"decision errors \d+ \(by comparator ([\d ]+)\)", done.stdout):
        assert [int(value) for value in counts.split()][:2] == [0, 0]
        assert [int(value) for value in counts.split()][3:] == [0] * 5


def test_a_comparator_a_third_of_a_state_late(tmp_path):
    done, figures = post(records(tmp_path / "near", late=(5, 7.5)))
    assert done.returncode == 0, done.stderr
    assert figures["decision_errors"] == 0


def test_a_latch_that_never_fires(tmp_path):
    done, figures = post(records(tmp_path / "silent", silent=6))
    assert done.returncode == 0, done.stderr
    # every sample of cmp6 is missed at the latch while q still reads clean levels
    assert figures["undecided_at_q"] == 0
    samples = sum(int(value) for value in re.findall(r"MHz over \d+ periods, (\d+) samples", done.stdout))
    assert samples > 50
    assert figures["undecided_at_latch"] == samples
    assert figures["undecided_samples"] == samples
    assert figures["decision_errors"] == 0


def test_a_missing_record_fails(tmp_path):
    folder = records(tmp_path / "missing")
    (folder / "tune_4.txt").unlink()
    done, figures = post(folder)
    assert done.returncode != 0
    assert "tune_4.txt" in done.stderr
    assert "decision_errors" not in figures


def test_a_record_without_the_latches_fails(tmp_path):
    folder = records(tmp_path / "old")
    path = folder / "tune_0.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-16]) for line in lines) + "\n")
    done, _ = post(folder)
    assert done.returncode != 0
    assert "out_p" in done.stderr
