import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ikaringmod import ring_map  # noqa: E402

VINS = [0.5, 0.6, 0.7, 0.8, 0.9]
VTPS = np.round(np.arange(0.10, 1.0001, 0.01), 4)
A0, K0 = 0.95, 0.8


def straight(vin, vtp):
    # linear in vin only along vtp = A0 - K0 vin; the quadratic term bends every other law
    offset = A0 - K0 * vin - vtp
    return 30e6 + 250e6 * (vin - 0.5) + 300e6 * offset + 100e6 * offset ** 2


def bowed(vin, vtp):
    return straight(vin, vtp) + 400e6 * (vin - 0.7) ** 2


def write_map(folder, function, corner="slow", vdd=1.08, temp=0.0, vrep=0.5, vins=VINS, stop=None):
    paths = []
    for vin in vins:
        samples = []
        for vtp in VTPS:
            frequency = function(vin, vtp)
            if frequency < 17e6:
                samples.append(ring_map.Sample(vin, float(vtp), None))
                break
            samples.append(ring_map.Sample(vin, float(vtp), float(frequency)))
        operating = ring_map.OperatingPoint(vin, vin - 0.008, 0.3, vrep, vrep - 0.004)
        path = folder / f"{corner}_{temp:g}_{vin:g}.csv"
        ring_map.write_column(path, corner, vdd, temp, operating, samples[:stop])
        paths.append(path)
    return paths


def test_straight_map_gives_zero_and_the_built_in_law(tmp_path):
    found = ring_map.read_map(write_map(tmp_path, straight))
    built = ring_map.law(found, A0, K0)
    assert built.line.deviation_pct < 1e-3
    assert built.line.span == pytest.approx(100e6, rel=1e-6)

    fit = ring_map.fit_point(ring_map.tabulate(found))
    assert fit.straightest.line.deviation_pct < 0.01
    assert fit.straightest.k == pytest.approx(K0, abs=0.006)
    assert fit.straightest.line.span >= 100e6


def test_bowed_map_gives_its_bow(tmp_path):
    found = ring_map.read_map(write_map(tmp_path, bowed))
    # (vin - 0.7)^2 over five inputs sits 0.02 V^2 off its mean at the ends and the middle
    expected = 100 * 400e6 * 0.02 / 100e6
    assert ring_map.law(found, A0, K0).line.deviation_pct == pytest.approx(expected, rel=1e-3)

    fit = ring_map.fit_point(ring_map.tabulate(found))
    assert fit.straightest.line.deviation_pct < expected
    assert fit.straightest.line.deviation_pct > 0.5 * expected
    assert fit.widest is None or fit.widest.line.deviation_pct <= 0.5


def test_floor_and_top_bound_the_laws(tmp_path):
    hot = ring_map.read_map(write_map(tmp_path, straight, temp=105.0))
    fit = ring_map.fit_point(ring_map.tabulate(hot))
    for found in (fit.widest, fit.straightest):
        assert found.vtp.min() >= ring_map.vtp_floor(105.0) - 1e-9
        assert found.line.fmax <= 200e6
        assert found.line.fmin >= 20e6
    assert ring_map.vtp_floor(0.0) == pytest.approx(0.15)
    assert ring_map.vtp_floor(105.0) == pytest.approx(0.18)


POINTS = [("slow", 1.08, 0.0, 0.45), ("slow", 1.08, 105.0, 0.40), ("fast", 1.32, 0.0, 0.50), ("fast", 1.32, 105.0, 0.42)]


def widening(vin, vtp, k=K0):
    # straight along every law of slope k, with a span that grows with the offset
    offset = A0 - k * vin - vtp
    return 30e6 + 250e6 * (vin - 0.5) * (1 + offset) + 300e6 * offset + 100e6 * offset ** 2


def point_maps(folder, tc=0.0, all_slow=False):
    # the same ring at each point, shifted in vtp by vdd less the replica voltage
    tables = []
    for index, (corner, vdd, temp, vrep) in enumerate(POINTS):
        corner = "slow" if all_slow else corner
        shift = (vdd - vrep) - (POINTS[0][1] - POINTS[0][3])
        k = K0 * (1 + tc * temp)
        here = folder / str(index)
        here.mkdir()
        found = ring_map.read_map(write_map(here, lambda vin, vtp: widening(vin, vtp - shift, k),
                                            corner=corner, vdd=vdd, temp=temp, vrep=vrep))
        tables.append(ring_map.tabulate(found, k_values=np.arange(0.6, 1.0001, 0.005)))
    return tables


def test_common_law_tracks_the_replica(tmp_path):
    # every point counts for span, so only exact tracking keeps them all wide
    tables = point_maps(tmp_path, all_slow=True)
    search = dict(scales=np.array([0.8, 1.0, 1.2]), deltas=np.arange(-0.2, 0.3, 0.002),
                  k0_values=np.array([K0]), tc_values=np.array([0.0]))
    best = ring_map.fit_common(tables, **search)["widest_0.5"]
    assert best.scale == 1.0
    spans = [found.line.span for found in best.laws]
    assert max(spans) - min(spans) < 1e6

    # the narrowest point decides, whichever order the maps come in
    swapped = ring_map.fit_common(tables[::-1], **search)["widest_0.5"]
    assert (swapped.scale, swapped.delta) == (best.scale, best.delta)


def test_common_law_finds_the_temperature_coefficient(tmp_path):
    tables = point_maps(tmp_path, tc=1e-3)
    search = dict(scales=np.array([1.0]), deltas=np.arange(-0.2, 0.3, 0.002),
                  k0_values=np.array([0.7, 0.8, 0.9]), tc_values=np.array([-1e-3, 0.0, 1e-3]))
    best = ring_map.fit_common(tables, **search)["straightest_100"]
    assert (best.k0, best.tc) == (0.8, 1e-3)
    assert max(found.line.deviation_pct for found in best.laws) < 0.01
    swapped = ring_map.fit_common(tables[::-1], **search)["straightest_100"]
    assert (swapped.k0, swapped.tc) == (best.k0, best.tc)


def test_column_end_below_the_range(tmp_path):
    found = ring_map.read_map(write_map(tmp_path, straight))
    assert all(column.ends_below for column in found.columns)
    assert all(column.frequency[-1] >= 17e6 for column in found.columns)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ring_map.RingMapError, match="missing.csv"):
        ring_map.read_map([tmp_path / "missing.csv"])


def test_garbled_file_fails(tmp_path):
    paths = write_map(tmp_path, straight)
    text = paths[1].read_text().splitlines()
    text[3] = text[3].replace(text[3].split(",")[5], "12..5")
    paths[1].write_text("\n".join(text) + "\n")
    with pytest.raises(ring_map.RingMapError, match="frequency"):
        ring_map.read_map(paths)

    paths[1].write_text("corner,vin\nslow,0.6\n")
    with pytest.raises(ring_map.RingMapError, match="header"):
        ring_map.read_map(paths)


def test_rising_frequency_fails(tmp_path):
    with pytest.raises(ring_map.RingMapError, match="does not fall"):
        ring_map.read_map(write_map(tmp_path, lambda vin, vtp: 1e8 + 1e8 * vtp))


def test_mixed_points_and_too_few_columns_fail(tmp_path):
    cold = write_map(tmp_path, straight, temp=0.0)
    hot = write_map(tmp_path, straight, temp=105.0)
    with pytest.raises(ring_map.RingMapError, match="mixes"):
        ring_map.read_map(cold[:3] + hot[3:])
    with pytest.raises(ring_map.RingMapError, match="at least 3"):
        ring_map.read_map(cold[:2])


def test_report_groups_files_by_point(tmp_path, capsys):
    for temp in (0.0, 105.0):
        folder = tmp_path / f"slow_{temp:g}"
        folder.mkdir()
        for index, path in enumerate(write_map(folder, straight, temp=temp)):
            column = folder / str(index)
            column.mkdir()
            path.rename(column / "map.csv")
    groups = ring_map.group_files([tmp_path])
    assert [len(files) for files in groups] == [5, 5]
    ring_map.main(["--no-common", "--floor", "0.18", str(tmp_path)])
    printed = capsys.readouterr().out
    assert "| slow 0 C |" in printed and "| slow 105 C |" in printed

    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(SystemExit, match="no map.csv"):
        ring_map.main([str(empty)])


def test_common_law_off_the_k_grid_skips_laws_that_leave_the_map(tmp_path):
    # looked up at k = 0.8, measured at 0.825, the widest laws run off the bottom of the columns
    tables = []
    for index, (corner, vdd, temp, vrep) in enumerate(POINTS):
        here = tmp_path / str(index)
        here.mkdir()
        found = ring_map.read_map(write_map(here, widening, corner=corner, vdd=vdd, temp=temp, vrep=vdd - 0.63))
        tables.append(ring_map.tabulate(found, k_values=np.arange(0.6, 1.0001, 0.05), floor=VTPS[0]))
    results = ring_map.fit_common(tables, scales=np.array([1.0]), deltas=np.arange(-0.5, 0.5, 0.002),
                                  k0_values=np.array([0.825]), tc_values=np.array([0.0]))
    assert results
    for result in results.values():
        assert result.k0 == 0.825
        for table, found in zip(tables, result.laws):
            assert found.vtp.min() >= table.floor - 1e-6
            assert np.all(np.isfinite(found.frequency))


def test_common_law_with_the_supply_scaled(tmp_path):
    # a generator that weights the replica's gate by 0.8 moves vtp by 0.8 of vdd too
    scale = 0.8
    tables = []
    for index, (corner, vdd, temp, vrep) in enumerate(POINTS):
        shift = scale * ((vdd - vrep) - (POINTS[0][1] - POINTS[0][3]))
        here = tmp_path / str(index)
        here.mkdir()
        found = ring_map.read_map(write_map(here, lambda vin, vtp: widening(vin, vtp - shift),
                                            corner="slow", vdd=vdd, temp=temp, vrep=vrep))
        tables.append(ring_map.tabulate(found, k_values=np.arange(0.6, 1.0001, 0.005)))
    search = dict(scales=np.array([0.7, 0.8, 0.9, 1.0]), deltas=np.arange(-0.4, 0.3, 0.002),
                  k0_values=np.array([K0]), tc_values=np.array([0.0]))
    best = ring_map.fit_common(tables, scaled_supply=True, **search)["widest_0.5"]
    assert best.scale == 0.8
    spans = [found.line.span for found in best.laws]
    assert max(spans) - min(spans) < 1e6


# Searches on a narrow band of vtp about the laws of slope 0.815, which lies
# between the points of a k grid ten times coarser than the fit's. Along
# those laws the curve is a line with a bow that vanishes at one offset, and
# any other k bends it by about 1% of span for each 0.005 of k.
K_BEST = 0.815
BAND = np.arange(-8, 9) * 1e-3


def banded(vin, vtp, sign=1):
    offset = vtp + K_BEST * vin - A0
    bow = 5e11 * (offset - sign * 1e-3) ** 2 * (vin - 0.7) ** 2
    start = 35e6 if sign > 0 else 75e6
    return start - 6e9 * offset + (250e6 + sign * 1e10 * offset) * (vin - 0.5) + bow


def write_band(folder, function, corner="slow", vdd=1.08, temp=0.0, vrep=0.5, shift=0.0):
    paths = []
    for vin in VINS:
        samples = []
        for step in BAND:
            # the file keeps four decimals of vtp, so the frequency is taken there
            vtp = round(A0 + shift - K_BEST * vin + step, 4)
            frequency = function(vin, vtp - shift)
            if frequency < 17e6:
                samples.append(ring_map.Sample(vin, vtp, None))
                break
            samples.append(ring_map.Sample(vin, vtp, float(frequency)))
        operating = ring_map.OperatingPoint(vin, vin - 0.008, 0.3, vrep, vrep - 0.004)
        path = folder / f"{corner}_{temp:g}_{vin:g}.csv"
        ring_map.write_column(path, corner, vdd, temp, operating, samples)
        paths.append(path)
    return paths


@pytest.mark.parametrize("sign", [1, -1])
def test_point_searches_pick_the_best_law(tmp_path, sign):
    # With sign 1 the span grows with the offset until fmin reaches 20 MHz
    # past +2 mV, and with sign -1 it grows the other way until fmax reaches
    # 200 MHz past -2 mV. The bow vanishes at +1 or -1 mV, inside 100 MHz of span.
    found = ring_map.read_map(write_band(tmp_path, lambda vin, vtp: banded(vin, vtp, sign)))
    fit = ring_map.fit_point(ring_map.tabulate(found))

    assert fit.widest.k == pytest.approx(K_BEST, abs=1e-9)
    assert fit.widest.a == pytest.approx(A0 + sign * 2e-3, abs=1e-9)
    assert fit.widest.line.span == pytest.approx(0.4 * (250e6 + 1e10 * 2e-3), rel=1e-6)

    assert fit.straightest.k == pytest.approx(K_BEST, abs=1e-9)
    assert fit.straightest.a == pytest.approx(A0 + sign * 1e-3, abs=1e-9)
    assert fit.straightest.line.deviation_pct < 1e-4
    assert fit.straightest.line.span == pytest.approx(104e6, rel=1e-6)

    # the neighbouring offsets are 0.01% of span off a line, the neighbouring k
    # (turned about the middle input) over 0.5%
    for a, k, least in ((A0, K_BEST, 0.009), (A0 + sign * 2e-3, K_BEST, 0.009),
                        (A0 + sign * 1e-3 - 0.0035, K_BEST - 0.005, 0.5),
                        (A0 + sign * 1e-3 + 0.0035, K_BEST + 0.005, 0.5)):
        assert ring_map.law(found, a, k).line.deviation_pct > least

    coarse = ring_map.fit_point(ring_map.tabulate(found, k_values=ring_map.K_VALUES[::10]))
    assert coarse.widest is None
    assert coarse.straightest is None or coarse.straightest.line.deviation_pct > 0.5


def test_lookup_between_grid_laws(tmp_path):
    table = ring_map.tabulate(ring_map.read_map(write_band(tmp_path, banded)))
    k = [K_BEST, K_BEST, K_BEST, K_BEST, 3.0]
    deviation, span, fmin, _ = table.lookup(k, A0 + np.array([2, 1.5, 2.5, 3, 2]) * 1e-3)
    # the span is linear in the offset, so midway it is exact
    assert span[0] == pytest.approx(108e6, rel=1e-9)
    assert span[1] == pytest.approx(106e6, rel=1e-9)
    assert fmin[1] == pytest.approx(0.5 * (fmin[0] + banded(0.5, A0 + 1e-3 - K_BEST * 0.5)), rel=1e-9)
    # next to a law under 20 MHz, and off the k grid
    assert np.all(np.isnan(span[2:])) and np.all(np.isnan(deviation[2:]))


def test_k_grid_holds_the_best_law():
    assert np.any(np.isclose(ring_map.K_VALUES, K_BEST, atol=1e-9))
    assert np.diff(ring_map.K_VALUES) == pytest.approx(0.005)


def banded_points(folder, sign):
    tables = []
    for index, (_, vdd, temp, vrep) in enumerate(POINTS):
        shift = (vdd - vrep) - (POINTS[0][1] - POINTS[0][3])
        here = folder / str(index)
        here.mkdir()
        found = ring_map.read_map(write_band(here, lambda vin, vtp: banded(vin, vtp, sign),
                                             vdd=vdd, temp=temp, vrep=vrep, shift=shift))
        tables.append(ring_map.tabulate(found))
    return tables


@pytest.mark.parametrize("sign", [1, -1])
def test_common_law_picks_the_best_of_the_band(tmp_path, sign):
    # With s = 1 every point sits at the same offset in its band. delta puts
    # that offset at a = vdd - Vrep - delta + 0.5 k: 0.0875 V at A0.
    tables = banded_points(tmp_path, sign)
    search = dict(scales=np.array([0.9, 1.0, 1.1]), deltas=np.round(np.arange(0.07, 0.105, 0.0005), 6),
                  k0_values=np.array([K_BEST - 0.01, K_BEST, K_BEST + 0.01]), tc_values=np.array([0.0]))
    reverse = {name: values[::-1] for name, values in search.items()}
    for found in (ring_map.fit_common(tables, **search), ring_map.fit_common(tables[::-1], **reverse)):
        widest, straightest = found["widest_0.5"], found["straightest_100"]
        assert (widest.scale, widest.k0) == (1.0, K_BEST)
        assert widest.delta == pytest.approx(0.0875 - sign * 2e-3, abs=1e-9)
        assert all(law.line.span == pytest.approx(108e6, rel=1e-6) for law in widest.laws)
        assert (straightest.scale, straightest.k0) == (1.0, K_BEST)
        assert straightest.delta == pytest.approx(0.0875 - sign * 1e-3, abs=1e-9)
        assert max(law.line.deviation_pct for law in straightest.laws) < 1e-4
