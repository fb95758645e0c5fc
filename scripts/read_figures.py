#!/usr/bin/env python3
"""Detection figures from a whole-circuit transient written by ngspice's wrdata."""

import argparse
import sys

import numpy as np

COLUMNS = ("x", "read", "en", "phi_channel", "phi_ref", "idd", "tap_r", "tap_f", "sum_p", "sum_n")

# feedback capacitor of each side, for the read expressed as charge
FEEDBACK_F = 30e-15

# EN of the channel under test falls this long after its sampling edge
EN_AFTER_SAMPLE = 10e-9

# The cells' own clock edges kick the taps from about 50 ps before t_s, so the tap's slope is taken
# over a window that ends before them and its level at t_s is extrapolated along it.
SLOPE_START = 0.5e-9
SLOPE_END = 0.1e-9

# A judged sampling edge must lie this far inside a window of the deck's time grid.
GRID_MARGIN = 20e-12


class DataError(Exception):
    pass


def load(path):
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DataError(f"cannot read {path}: {error}") from error

    # wrdata writes a time column before every vector
    if raw.shape[1] != 2 * len(COLUMNS):
        raise DataError(f"{path}: expected {2 * len(COLUMNS)} columns, found {raw.shape[1]}")
    if raw.shape[0] < 10:
        raise DataError(f"{path}: only {raw.shape[0]} rows")
    time = raw[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise DataError(f"{path}: time is not monotonic")
    if not np.all(np.isfinite(raw)):
        raise DataError(f"{path}: non-finite values")
    return time, {name: raw[:, 2 * i + 1] for i, name in enumerate(COLUMNS)}


def crossings(time, value, level, falling=True):
    above = value > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, instants):
    return np.interp(instants, time, value)


def mean_over(time, value, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise DataError(f"no samples between {start:.4e} and {stop:.4e} s")
    return np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0])


def sampling_edges(time, signals, vdd, start, stop):
    """Sampling instant of the channel and skew to the reference for each cycle in a read."""
    half = vdd / 2
    enable_falls = crossings(time, signals["en"], half)
    channel_falls = crossings(time, signals["phi_channel"], half)
    reference_falls = crossings(time, signals["phi_ref"], half)
    instants, skews = [], []
    for enable in enable_falls[(enable_falls > start) & (enable_falls < stop)]:
        nominal = enable - EN_AFTER_SAMPLE
        channel = channel_falls[np.abs(channel_falls - nominal) < 2.5e-9]
        reference = reference_falls[np.abs(reference_falls - nominal) < 2.5e-9]
        if len(channel) != 1 or len(reference) != 1:
            raise DataError(f"no single sampling edge pair near {nominal:.4e} s")
        instants.append(channel[0])
        skews.append(channel[0] - reference[0])
    return np.array(instants), np.array(skews)


def tap_record(time, signals, t_s, period):
    """Tap levels, offsets from their mean and slopes at one sampling instant."""
    record = {}
    for name in ("tap_r", "tap_f"):
        before, after = value_at(time, signals[name], [t_s - SLOPE_START, t_s - SLOPE_END])
        slope = (after - before) / (SLOPE_START - SLOPE_END)
        level = after + slope * SLOPE_END
        record[name] = level
        record[f"{name}_delta"] = level - mean_over(time, signals[name], t_s - period, t_s + period)
        record[f"{name}_slope"] = slope
    # common mode of the summing nodes after the transfer and the POL/CHOP toggle
    after_transfer = t_s + 0.55 * period
    record["sum_cm"] = value_at(time, (signals["sum_p"] + signals["sum_n"]) / 2, after_transfer)
    return record


def grid_windows(path, name, shift=0.0):
    """Windows (start, stop) in seconds of the PWL time grid in subcircuit `name` of `path`."""
    try:
        text = open(path).read().replace("\n+", " ")
    except OSError as error:
        raise DataError(f"cannot read {path}: {error}") from error
    body = None
    for block in text.split(".subckt ")[1:]:
        if block.split()[0] == name:
            body = block
    if body is None or "pwl(" not in body or ")" not in body:
        raise DataError(f"{path}: no PWL grid in subcircuit {name}")
    values = body[body.index("pwl(") + 4:body.index(")")].split()
    try:
        times = [float(value[:-1]) * 1e-12 for value in values[0::2] if value.endswith("p")]
    except ValueError as error:
        raise DataError(f"{path}: unreadable grid point in {name}") from error
    if len(times) != len(values) // 2 or len(times) < 3:
        raise DataError(f"{path}: the grid in {name} is not a list of picosecond points")
    windows, start = [], None
    for before, after in zip(times, times[1:]):
        gap = after - before
        if gap <= 0:
            raise DataError(f"{path}: grid times in {name} do not rise")
        if gap <= 2.5e-12:
            start = before if start is None else start
        elif start is not None:
            windows.append((start + shift, before + shift))
            start = None
    if start is not None:
        windows.append((start + shift, times[-1] + shift))
    if not windows:
        raise DataError(f"{path}: the grid in {name} has no window")
    return windows


def check_on_grid(instants, windows):
    """Every judged sampling edge must fall inside a grid window, GRID_MARGIN from its ends."""
    for instant in instants:
        if not any(start + GRID_MARGIN <= instant <= stop - GRID_MARGIN for start, stop in windows):
            raise DataError(f"the sampling edge at {instant:.6e} s is outside the time grid")


def reads(time, signals, vdd, cycles, windows=None):
    """One record per read frame: X(0), X(N), the read R = X(N) - X(0), the skew and the taps."""
    strobes = crossings(time, signals["read"], vdd / 2)
    if len(strobes) < 2 or len(strobes) % 2:
        raise DataError(f"found {len(strobes)} read strobes, expected a multiple of 2")
    x_at = value_at(time, signals["x"], strobes)

    records = []
    for first in range(0, len(strobes), 2):
        start, stop = strobes[first], strobes[first + 1]
        instants, skews = sampling_edges(time, signals, vdd, start, stop)
        if windows is not None:
            check_on_grid(instants, windows)
            check_on_grid(instants - skews, windows)
        if len(skews) != cycles:
            raise DataError(f"read at {start:.4e} s has {len(skews)} sampling cycles, expected {cycles}")
        period = (instants[-1] - instants[0]) / (cycles - 1) if cycles > 1 else stop - start
        taps = [tap_record(time, signals, t_s, period) for t_s in instants]
        records.append({
            "x0": x_at[first], "xn": x_at[first + 1],
            "read": x_at[first + 1] - x_at[first],
            "skew": float(np.mean(skews)),
            "idd": mean_over(time, signals["idd"], start, stop),
            "instants": instants,
            "taps": taps,
        })
    return records


def gain_of(first, second, cycles):
    """mV per ps per cycle from two reads at different skews."""
    delta_skew = first["skew"] - second["skew"]
    if abs(delta_skew) < 0.5e-12:
        raise DataError("the two reads differ by less than 0.5 ps of skew")
    return (first["read"] - second["read"]) * 1e3 / (cycles * delta_skew * 1e12)


def tap_figures(records):
    """Offsets of the taps at t_s by ramp direction, their slopes, and how fast they still move."""
    taps = [tap for record in records for tap in record["taps"]]
    rising = [tap for tap in taps if tap["tap_r_slope"] > 0]
    falling = [tap for tap in taps if tap["tap_r_slope"] < 0]
    if not rising or not falling:
        raise DataError("the taps do not ramp both ways at the sampling instants")
    result = {}
    for name, group in (("rise", rising), ("fall", falling)):
        result[f"delta_{name}_mv"] = 1e3 * np.mean([tap["tap_r_delta"] for tap in group])
        result[f"slope_{name}_mv_ns"] = 1e-6 * np.mean([tap["tap_r_slope"] for tap in group])
    result["slope_mismatch_pct"] = 100 * max(
        abs(tap["tap_f_slope"] / tap["tap_r_slope"] - 1) for tap in taps)

    # change of each tap's level at t_s from one cycle of the same direction to the next, per cycle
    steps = []
    for record in records:
        for name in ("tap_r", "tap_f"):
            levels = np.array([tap[name] for tap in record["taps"]])
            steps += list(np.abs(levels[2:] - levels[:-2]) / 2)
    if steps:
        result["tap_step_uv"] = 1e6 * max(steps)

    drifts = [np.ptp([tap["sum_cm"] for tap in record["taps"]]) for record in records]
    result["sum_cm_drift_mv"] = 1e3 * max(drifts)
    return result


def residue_charge(records):
    """With no injection every read is error alone; each side's Cf carries half of X."""
    return {f"read_{name}_ac": record["read"] * FEEDBACK_F / 2 * 1e18
            for name, record in zip("abcdefgh", records)}


def figures(records, bench, cycles):
    if bench == "no_injection":
        return residue_charge(records)
    if len(records) != 2:
        raise DataError(f"{bench} needs exactly two reads, found {len(records)}")
    first, second = records
    gain = gain_of(first, second, cycles)
    result = {"gain": gain}

    if bench in ("detect_fast", "detect_slow"):
        signs = [np.sign(r["read"]) == np.sign(r["skew"]) and r["skew"] != 0 for r in records]
        opposite = np.sign(first["skew"]) != np.sign(second["skew"])
        result["sign_ok"] = int(all(signs) and opposite)

        # mean of the two reads, as skew, less their mean measured skew
        offset_ps = (first["read"] + second["read"]) / 2 * 1e3 / (cycles * gain) \
            - (first["skew"] + second["skew"]) / 2 * 1e12
        result["residue_tone_ps"] = abs(offset_ps)
    elif bench == "zero_fast":
        zero = min(records, key=lambda r: abs(r["skew"]))
        residue = zero["read"] * 1e3 / (cycles * gain) - zero["skew"] * 1e12
        result["residue_ps"] = abs(residue)
        result["zero_skew_measured_ps"] = zero["skew"] * 1e12
    else:
        raise DataError(f"unknown bench {bench}")

    result["idd_ua"] = float(np.mean([r["idd"] for r in records])) * 1e6
    for name, record in zip(("a", "b"), records):
        result[f"read_{name}_mv"] = record["read"] * 1e3
        result[f"skew_{name}_ps"] = record["skew"] * 1e12
    result.update(tap_figures(records))
    return result


def log_lines(records):
    """Tap levels, their offsets and the summing-node common mode at every sampling instant."""
    lines = []
    for index, record in enumerate(records):
        for t_s, tap in zip(record["instants"], record["taps"]):
            lines.append(
                f"log: read {index} t_s {t_s * 1e6:.4f} us tap_r {tap['tap_r'] * 1e3:.4f} mV "
                f"tap_f {tap['tap_f'] * 1e3:.4f} mV delta_r {tap['tap_r_delta'] * 1e3:.3f} mV "
                f"slope_r {tap['tap_r_slope'] * 1e-6:.2f} mV/ns slope_f {tap['tap_f_slope'] * 1e-6:.2f} mV/ns "
                f"sum_cm {tap['sum_cm'] * 1e3:.2f} mV")
        lines.append(f"log: read {index} X(0) {record['x0'] * 1e3:.4f} mV X(N) {record['xn'] * 1e3:.4f} mV")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("detect_fast", "detect_slow", "zero_fast", "no_injection"))
    parser.add_argument("data")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--grid", required=True,
                        help="FILE:SUBCKT, the deck's sampling-window time grid")
    parser.add_argument("--shift-ps", type=float, default=0.0,
                        help="the harness's shift, which moves the grid with the strobes")
    args = parser.parse_args(argv)

    try:
        path, _, name = args.grid.rpartition(":")
        if not path or not name:
            raise DataError(f"--grid {args.grid} is not FILE:SUBCKT")
        windows = grid_windows(path, name, args.shift_ps * 1e-12)
        time, signals = load(args.data)
        records = reads(time, signals, args.vdd, args.cycles, windows)
        result = figures(records, args.bench, args.cycles)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in log_lines(records):
        print(line)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
