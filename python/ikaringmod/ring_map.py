"""Tuning laws judged on a map of ring frequency over vin and vtp.

A map holds, at one corner point, the ring frequency on a grid of input
voltage (columns) and a vtp from a DC source. Along each column the frequency
falls as vtp rises and is interpolated monotonically, so any law vtp(vin) can
be judged without more runs. We search affine laws vtp = a - k vin at each
point, and one law common to several points written against the complement
generator's replica: vtp = vdd - s Vrep - delta - k0 (1 + tc T) (vin - 0.5 V).
"""

import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import tuning

FMIN = 20e6
FMAX = 200e6
LINEARITY_PCT = 0.5
SPAN = 100e6
SCREEN_SPAN = 110e6
CENTRE = 0.5
# linearity limits (% of span) at which the common law's slow span is traced
LEVELS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0)
FIELDS = ["corner", "vdd", "temp", "vin", "vtp", "frequency_mhz",
          "vin_node", "vtp_cg", "vrep", "vsg_replica"]

# law grids: vtp steps of 1 mV, k steps of 0.005
VTP_STEP = 1e-3
K_VALUES = np.round(np.arange(0.0, 2.5 + 1e-9, 0.005), 6)


class RingMapError(ValueError):
    """A map that is missing, garbled or cannot be judged."""


def vtp_floor(temp):
    """Lowest vtp the complement generator gives (V): 0.15 V at 0 C and 0.18 V at 105 C, linear between."""
    return 0.15 + 0.03 * temp / 105.0


# files

@dataclass(frozen=True)
class Sample:
    vin: float                # V, at the source
    vtp: float                # V
    frequency: float | None   # Hz; None where the column ends
    below: bool = True        # with no frequency: below the range, or else a run too short to tell


@dataclass(frozen=True)
class OperatingPoint:
    vin: float          # V, at the source
    vin_node: float     # V, after the 1 kohm source resistance
    vtp_cg: float       # V, complement-generator output
    vrep: float         # V, vdd less the replica's gate
    vsg_replica: float  # V, the replica pMOS's own source-gate voltage


def write_column(path, corner, vdd, temp, operating, samples):
    """One map column as CSV, a row per vtp. "below" ends the column; "short" marks a run too short to measure."""
    if not samples:
        raise RingMapError("no samples to write")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for sample in samples:
            if sample.frequency is None:
                frequency = "below" if sample.below else "short"
            else:
                frequency = f"{sample.frequency * 1e-6:.6f}"
            writer.writerow([corner, f"{vdd:g}", f"{temp:g}", f"{sample.vin:g}", f"{sample.vtp:.4f}", frequency,
                             f"{operating.vin_node:.5f}", f"{operating.vtp_cg:.5f}", f"{operating.vrep:.5f}",
                             f"{operating.vsg_replica:.5f}"])


@dataclass(frozen=True)
class Column:
    vin: float
    vtp: np.ndarray         # V, rising, measured points only
    frequency: np.ndarray   # Hz, falling
    ends_below: bool        # the ring fell below the range beyond the last vtp
    operating: OperatingPoint


@dataclass(frozen=True)
class Map:
    corner: str
    vdd: float
    temp: float
    columns: tuple          # Column, by rising vin

    @property
    def name(self):
        return f"{self.corner} {self.temp:g} C"

    @property
    def vins(self):
        return np.array([column.vin for column in self.columns])

    @property
    def vrep(self):
        return float(np.mean([column.operating.vrep for column in self.columns]))


def _float(text, what, path, line):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RingMapError(f"{path}:{line}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RingMapError(f"{path}:{line}: {what} is not finite")
    return value


def _read_rows(path):
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or any(field not in reader.fieldnames for field in FIELDS):
                raise RingMapError(f"{path}: header must name {', '.join(FIELDS)}")
            rows = list(reader)
    except OSError as error:
        raise RingMapError(f"{path}: {error.strerror or error}") from None
    except csv.Error as error:
        raise RingMapError(f"{path}: {error}") from None
    if not rows:
        raise RingMapError(f"{path}: no rows")
    return path, rows


def read_map(paths):
    """One corner point's map from its column files (any number of columns a file)."""
    paths = [paths] if isinstance(paths, (str, Path)) else list(paths)
    if not paths:
        raise RingMapError("no map files given")
    point, samples, operating, below = None, {}, {}, {}
    for name in paths:
        path, rows = _read_rows(name)
        for line, row in enumerate(rows, start=2):
            if any(row.get(field) in (None, "") for field in FIELDS):
                raise RingMapError(f"{path}:{line}: empty field")
            key = (row["corner"], _float(row["vdd"], "vdd", path, line), _float(row["temp"], "temp", path, line))
            if point is None:
                point = key
            elif key != point:
                raise RingMapError(f"{path}:{line}: {key} mixes with corner point {point}")
            vin = _float(row["vin"], "vin", path, line)
            vtp = _float(row["vtp"], "vtp", path, line)
            here = OperatingPoint(vin, *(_float(row[field], field, path, line)
                                         for field in ("vin_node", "vtp_cg", "vrep", "vsg_replica")))
            if operating.setdefault(vin, here) != here:
                raise RingMapError(f"{path}:{line}: two operating points for vin = {vin:g} V")
            if vin in below:
                raise RingMapError(f"{path}:{line}: vin = {vin:g} V goes on after its end below the range")
            if row["frequency_mhz"] == "below":
                below[vin] = True
                continue
            if row["frequency_mhz"] == "short":
                continue
            frequency = _float(row["frequency_mhz"], "frequency", path, line) * 1e6
            if frequency <= 0:
                raise RingMapError(f"{path}:{line}: frequency must be positive")
            samples.setdefault(vin, []).append((vtp, frequency))

    columns = []
    for vin in sorted(operating):
        found = sorted(samples.get(vin, []))
        if len(found) < 2:
            raise RingMapError(f"vin = {vin:g} V has {len(found)} measured points, need 2")
        vtp, frequency = np.array(found).T
        if np.any(np.diff(vtp) <= 0):
            raise RingMapError(f"vin = {vin:g} V repeats a vtp")
        if np.any(np.diff(frequency) >= 0):
            raise RingMapError(f"vin = {vin:g} V: frequency does not fall as vtp rises")
        columns.append(Column(vin, vtp, frequency, vin in below, operating[vin]))
    if len(columns) < 3:
        raise RingMapError(f"a map needs at least 3 input columns, got {len(columns)}")
    corner, vdd, temp = point
    return Map(corner, vdd, temp, tuple(columns))


# laws on one point

@dataclass(frozen=True)
class Table:
    """Figures of every affine law vtp = a - k vin on one map, nan where a law is out of bounds."""
    map: Map
    floor: float            # V, lowest vtp a law may ask for
    k: np.ndarray           # (K,)
    a: np.ndarray           # (A,)
    deviation: np.ndarray   # (K, A), % of span
    span: np.ndarray        # (K, A), Hz
    fmin: np.ndarray
    fmax: np.ndarray

    def lookup(self, k, a):
        """Figures interpolated between the grid laws around k and a, nan off the grid or next to a nan.

        A law between grid points would otherwise take the figures of its
        nearest grid law, and a search could not tell the two apart.
        """
        k, a = np.broadcast_arrays(np.asarray(k, dtype=float), np.asarray(a, dtype=float))
        inside = np.ones(k.shape, dtype=bool)
        axes = []
        for position, size in (((k - self.k[0]) / (self.k[1] - self.k[0]), self.k.size),
                               ((a - self.a[0]) / VTP_STEP, self.a.size)):
            # a law on the grid, within rounding, takes that grid law alone
            lower = np.floor(position + 1e-6)
            fraction = np.where(position - lower < 1e-6, 0.0, position - lower)
            upper = lower + (fraction > 0)
            inside &= (lower >= 0) & (upper < size)
            axes.append((lower, upper, fraction))
        (row_low, row_high, row_fraction), (column_low, column_high, column_fraction) = [
            (np.where(inside, lower, 0).astype(int), np.where(inside, upper, 0).astype(int), fraction)
            for lower, upper, fraction in axes]
        corners = ((row_low, column_low, (1 - row_fraction) * (1 - column_fraction)),
                   (row_low, column_high, (1 - row_fraction) * column_fraction),
                   (row_high, column_low, row_fraction * (1 - column_fraction)),
                   (row_high, column_high, row_fraction * column_fraction))

        figures = []
        for values in (self.deviation, self.span, self.fmin, self.fmax):
            total = sum(np.where(weight > 0, weight * values[row, column], 0.0) for row, column, weight in corners)
            figures.append(np.where(inside, total, np.nan))
        return tuple(figures)


def _curve(column, vtp):
    """Frequency (Hz) along one column at vtp, nan outside the measured points."""
    curve = PchipInterpolator(column.vtp, column.frequency, extrapolate=False)
    vtp = np.asarray(vtp, dtype=float)
    edge = 1e-9
    vtp = np.where((vtp < column.vtp[0]) & (vtp >= column.vtp[0] - edge), column.vtp[0], vtp)
    vtp = np.where((vtp > column.vtp[-1]) & (vtp <= column.vtp[-1] + edge), column.vtp[-1], vtp)
    return curve(vtp)


def tabulate(ring_map, k_values=K_VALUES, floor=None):
    """Figures of every law on a grid of k and a, within the map and at or above the vtp floor.

    floor (V) replaces the complement generator's floor at the map's temperature.
    """
    vins = ring_map.vins
    floor = vtp_floor(ring_map.temp) if floor is None else float(floor)
    k_values = np.asarray(k_values, dtype=float)
    low = floor + k_values.min() * vins.min()
    high = max(column.vtp[-1] for column in ring_map.columns) + k_values.max() * vins.max()
    a_values = np.round(np.arange(math.floor(low / VTP_STEP), math.ceil(high / VTP_STEP) + 1) * VTP_STEP, 6)

    # frequency of every law at every column, on a 1 mV vtp grid
    vtp = a_values[None, :, None] - k_values[:, None, None] * vins[None, None, :]
    frequency = np.full(vtp.shape, np.nan)
    for index, column in enumerate(ring_map.columns):
        low = max(floor, column.vtp[0])
        grid = np.linspace(low, column.vtp[-1], max(2, int(round((column.vtp[-1] - low) / VTP_STEP)) + 1))
        here = vtp[..., index]
        inside = (here >= low - 1e-9) & (here <= column.vtp[-1] + 1e-9)
        frequency[..., index] = np.where(inside, np.interp(here, grid, _curve(column, grid)), np.nan)

    # least-squares line over the columns, as tuning.linearity takes it
    centred = vins - vins.mean()
    slope = np.sum(frequency * centred, axis=-1) / np.sum(centred ** 2)
    fit = frequency.mean(axis=-1)[..., None] + slope[..., None] * centred
    span = frequency[..., -1] - frequency[..., 0]
    with np.errstate(invalid="ignore", divide="ignore"):
        deviation = 100.0 * np.max(np.abs(frequency - fit), axis=-1) / span
    fmin, fmax = frequency.min(axis=-1), frequency.max(axis=-1)
    usable = np.isfinite(deviation) & (span > 0) & (fmin >= FMIN)
    nan = np.nan
    return Table(ring_map, floor, k_values, a_values, np.where(usable, deviation, nan), np.where(usable, span, nan),
                 np.where(usable, fmin, nan), np.where(usable, fmax, nan))


@dataclass(frozen=True)
class Law:
    a: float                # V
    k: float
    vtp: np.ndarray         # V, at each column
    frequency: np.ndarray   # Hz, at each column
    line: tuning.Line


def law(ring_map, a, k):
    """One affine law measured on the map, with its line from tuning.linearity."""
    vins = ring_map.vins
    vtp = a - k * vins
    frequency = np.array([_curve(column, value) for column, value in zip(ring_map.columns, vtp)], dtype=float)
    if np.any(~np.isfinite(frequency)):
        raise RingMapError(f"{ring_map.name}: vtp = {a:.3f} - {k:.3f} vin leaves the map")
    return Law(float(a), float(k), vtp, frequency, tuning.linearity(vins, frequency))


@dataclass(frozen=True)
class PointFit:
    widest: Law | None      # widest span at 0.5% of span or better
    straightest: Law | None  # best linearity at 100 MHz of span or more
    widest_any: float       # widest span (Hz) any law reaches, at any linearity


def fit_point(table):
    """Widest span at 0.5% and best linearity at 100 MHz of span, over laws with fmax at most 200 MHz."""
    allowed = np.isfinite(table.deviation) & (table.fmax <= FMAX)
    span = np.where(allowed, table.span, np.nan)

    def pick(mask, values, largest):
        if not np.any(mask):
            return None
        scores = np.where(mask, values, -np.inf if largest else np.inf)
        row, column = np.unravel_index(np.argmax(scores) if largest else np.argmin(scores), scores.shape)
        return law(table.map, table.a[column], table.k[row])

    with np.errstate(invalid="ignore"):
        widest = pick(allowed & (table.deviation <= LINEARITY_PCT), span, True)
        straightest = pick(allowed & (span >= SPAN), table.deviation, False)
    widest_any = float(np.nanmax(span)) if np.any(allowed) else 0.0
    return PointFit(widest, straightest, widest_any)


# common law

@dataclass(frozen=True)
class CommonLaw:
    scale: float      # s, on Vrep
    delta: float      # V
    k0: float         # at 0 C
    tc: float         # 1/K
    passes: bool
    laws: tuple       # Law at each map


def _common_k(k0, tc, temp):
    return k0 * (1.0 + tc * temp)


def fit_common(tables, scales=np.arange(0.6, 1.61, 0.02), deltas=np.arange(-0.6, 0.9, 0.002),
               k0_values=np.arange(0.4, 2.01, 0.01), tc_values=np.arange(-3000, 3001, 250) * 1e-6,
               scaled_supply=False):
    """The best law vtp = vdd - s Vrep - delta - k0 (1 + tc T) (vin - 0.5 V) over several maps.

    A law passes the screen when it is within the map everywhere, at or below
    0.5% of span and 200 MHz at every point, and gives at least 110 MHz of
    span at each slow ("ss" or "slow") point. Laws are found on figures
    interpolated between the grid laws of the tables and then measured at
    their own k and a; one that then leaves a map or goes under its floor is
    skipped. The passing law with the widest smallest slow span wins.
    Whether or not one passes, the best figures are traced too: the widest
    smallest slow span at each linearity in LEVELS (worst point), and the
    best worst linearity at 110 and 100 MHz of slow span.

    With scaled_supply the scale takes vdd along with Vrep, vtp = s (vdd -
    Vrep) - delta - k (vin - 0.5 V), which is what a complement generator
    gives when it weights the replica's gate by s.

    Returns the laws found by name ("screen", "widest_0.5" and the other
    levels, "straightest" at the screen's span, "straightest_100"), empty when
    no law fits inside every map.
    """
    if not tables:
        raise RingMapError("no maps to fit a common law on")
    scales, deltas = np.asarray(scales, dtype=float), np.asarray(deltas, dtype=float)
    slow = np.array([table.map.corner in ("slow", "ss") for table in tables])
    if not slow.any():
        raise RingMapError("a common law needs at least one slow point")

    best = {}
    for k0 in k0_values:
        for tc in tc_values:
            ks = [_common_k(k0, tc, table.map.temp) for table in tables]
            # a = vdd - s Vrep - delta + 0.5 k, as a grid over s and delta
            figures = []
            for table, k in zip(tables, ks):
                a = _offset(table.map, scales[:, None], scaled_supply) - deltas[None, :] + CENTRE * k
                figures.append(table.lookup(np.full(a.shape, k), a))
            deviation = np.stack([item[0] for item in figures])
            span = np.stack([item[1] for item in figures])
            fmax = np.stack([item[3] for item in figures])
            with np.errstate(invalid="ignore"):
                valid = np.all(np.isfinite(deviation) & (fmax <= FMAX), axis=0)
                straight = valid & (np.max(deviation, axis=0) <= LINEARITY_PCT)
                slow_span = np.min(np.where(slow[:, None, None], span, np.inf), axis=0)
                worst = np.max(deviation, axis=0)
            candidates = {
                "screen": (straight & (slow_span >= SCREEN_SPAN), slow_span, True),
                "straightest": (valid & (slow_span >= SCREEN_SPAN), worst, False),
                "straightest_100": (valid & (slow_span >= SPAN), worst, False),
            }
            for level in LEVELS:
                candidates[f"widest_{level:g}"] = (valid & (worst <= level), slow_span, True)
            for name, (mask, score, largest) in candidates.items():
                values = np.where(mask, score, -np.inf if largest else np.inf)
                held = best.get(name)
                # The grid figures are interpolated, so a law next to a
                # bound can break it when measured exactly. Such a law is
                # dropped and the next best one tried.
                while True:
                    index = np.unravel_index(np.argmax(values) if largest else np.argmin(values), values.shape)
                    value = values[index]
                    if not np.isfinite(value):
                        break
                    if held is not None and not (value > held[0] if largest else value < held[0]):
                        break
                    laws = _exact_laws(tables, scales[index[0]], deltas[index[1]], k0, tc, scaled_supply)
                    if laws is None or (name == "screen" and not _screen(laws, slow)):
                        values[index] = -np.inf if largest else np.inf
                        continue
                    best[name] = held = (value, scales[index[0]], deltas[index[1]], k0, tc, laws)
                    break

    results = {}
    for name, (_, scale, delta, k0, tc, laws) in best.items():
        passes = name == "screen" and _screen(laws, slow)
        results[name] = CommonLaw(float(scale), float(delta), float(k0), float(tc), passes, laws)
    return results


def _offset(ring_map, scale, scaled_supply):
    # vtp at vin = 0.5 V before delta
    if scaled_supply:
        return scale * (ring_map.vdd - ring_map.vrep)
    return ring_map.vdd - scale * ring_map.vrep


def _exact_laws(tables, scale, delta, k0, tc, scaled_supply=False):
    """The common law measured exactly at every map, None where it leaves a map, its floor or the range."""
    laws = []
    for table in tables:
        k = _common_k(k0, tc, table.map.temp)
        a = _offset(table.map, scale, scaled_supply) - delta + CENTRE * k
        try:
            found = law(table.map, a, k)
        except (RingMapError, tuning.TuningError):
            return None
        if found.vtp.min() < table.floor - 1e-6 or found.line.fmax > FMAX or found.line.fmin < FMIN:
            return None
        laws.append(found)
    return tuple(laws)


def _screen(laws, slow):
    """The screen on the exact figures, since the grid rounds k."""
    for found, is_slow in zip(laws, slow):
        line = found.line
        if line.deviation_pct > LINEARITY_PCT or line.fmax > FMAX or line.fmin < FMIN:
            return False
        if is_slow and line.span < SCREEN_SPAN:
            return False
    return True


# report

def _describe(fit):
    widest = "none" if fit.widest is None else f"{fit.widest.line.span * 1e-6:.1f} MHz"
    if fit.straightest is None:
        straightest = f"no 100 MHz span (at most {fit.widest_any * 1e-6:.0f})"
    else:
        straightest = f"{fit.straightest.line.deviation_pct:.2f}%"
    return widest, straightest


def _law_text(item):
    line = item.line
    return (f"vtp = {item.a:.3f} - {item.k:.3f} vin: {line.fmin * 1e-6:.1f} to {line.fmax * 1e-6:.1f} MHz, "
            f"span {line.span * 1e-6:.1f} MHz, {line.deviation_pct:.2f}% of span, "
            f"vtp {item.vtp.min():.3f} to {item.vtp.max():.3f} V")


def report(groups, common=True, floor=None, out=None, scaled_supply=False):
    """Print the figures of each map (a list of file lists) and of the best common law."""
    out = sys.stdout if out is None else out
    maps = [read_map(paths) for paths in groups]
    tables = [tabulate(item, floor=floor) for item in maps]
    print("| Point | widest span at 0.5% | best linearity at 100 MHz |", file=out)
    print("|---|---|---|", file=out)
    fits = [fit_point(table) for table in tables]
    for item, fit in zip(maps, fits):
        print(f"| {item.name} | {' | '.join(_describe(fit))} |", file=out)
    for item, fit in zip(maps, fits):
        print(f"{item.name}: Vrep {item.vrep:.4f} V, columns {', '.join(f'{v:g}' for v in item.vins)} V", file=out)
        if fit.widest is not None:
            print(f"  widest at 0.5%: {_law_text(fit.widest)}", file=out)
        if fit.straightest is not None:
            print(f"  best at 100 MHz: {_law_text(fit.straightest)}", file=out)
    if not common:
        return maps, fits, None
    results = fit_common(tables, scaled_supply=scaled_supply)
    if not results:
        print("common law: none fits inside every map", file=out)
    for name, result in results.items():
        print(f"common law{' (s on vdd too)' if scaled_supply else ''}, {name}: s {result.scale:.2f}, delta {result.delta:.3f} V, k0 {result.k0:.3f}, "
              f"tc {result.tc * 1e6:.0f} ppm/K{' (passes the screen)' if result.passes else ''}", file=out)
        for item, found in zip(maps, result.laws):
            print(f"  {item.name}: {_law_text(found)}", file=out)
    return maps, fits, results


def group_files(folders):
    """The map.csv files below folders, one list for each corner point, by corner and temperature."""
    groups = {}
    for folder in folders:
        found = sorted(Path(folder).rglob("map.csv"))
        if not found:
            raise RingMapError(f"no map.csv below {folder}")
        for path in found:
            _, rows = _read_rows(path)
            key = (rows[0]["corner"], rows[0]["vdd"], rows[0]["temp"])
            groups.setdefault(key, []).append(path)
    order = sorted(groups, key=lambda key: (key[0], _float(key[2], "temp", "", 0)))
    return [groups[key] for key in order]


def main(argv=None):
    """Usage: ring_map.py [--no-common] [--scaled-supply] [--floor V] FOLDER... (every map.csv below them)."""
    argv = list(sys.argv[1:] if argv is None else argv)
    common = "--no-common" not in argv
    scaled_supply = "--scaled-supply" in argv
    argv = [item for item in argv if item not in ("--no-common", "--scaled-supply")]
    floor = None
    if "--floor" in argv:
        index = argv.index("--floor")
        try:
            floor = float(argv[index + 1])
        except (IndexError, ValueError):
            sys.exit(main.__doc__)
        del argv[index:index + 2]
    folders = argv
    if not folders:
        sys.exit(main.__doc__)
    try:
        report(group_files(folders), common=common, floor=floor, scaled_supply=scaled_supply)
    except (RingMapError, tuning.TuningError) as error:
        sys.exit(f"ring_map: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
