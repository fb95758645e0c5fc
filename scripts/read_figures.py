#!/usr/bin/env python3
"""Detection figures from a whole-circuit transient written by ngspice's wrdata."""

import argparse
import sys

import numpy as np

COLUMNS = ("x", "read", "en", "phi_channel", "phi_ref", "idd")

# feedback capacitor of each side, for the read expressed as charge
FEEDBACK_F = 30e-15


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


def reads(time, signals, vdd, cycles):
    """One record per read frame: the three X values, the read R and the mean skew."""
    half = vdd / 2
    strobes = crossings(time, signals["read"], half)
    if len(strobes) < 3 or len(strobes) % 3:
        raise DataError(f"found {len(strobes)} read strobes, expected a multiple of 3")

    x_at = value_at(time, signals["x"], strobes)
    enable_falls = crossings(time, signals["en"], half)
    channel_falls = crossings(time, signals["phi_channel"], half)
    reference_falls = crossings(time, signals["phi_ref"], half)

    records = []
    for first in range(0, len(strobes), 3):
        x0, xh, xn = x_at[first:first + 3]
        start, stop = strobes[first], strobes[first + 2]

        # EN falls 5 ns after the sampling edge; take both gates' falls next to it
        skews = []
        for enable in enable_falls[(enable_falls > start) & (enable_falls < stop)]:
            nominal = enable - 5e-9
            channel = channel_falls[np.abs(channel_falls - nominal) < 2.5e-9]
            reference = reference_falls[np.abs(reference_falls - nominal) < 2.5e-9]
            if len(channel) != 1 or len(reference) != 1:
                raise DataError(f"no single sampling edge pair near {nominal:.4e} s")
            skews.append(channel[0] - reference[0])
        if len(skews) != cycles:
            raise DataError(f"read at {start:.4e} s has {len(skews)} sampling cycles, expected {cycles}")

        window = (time >= start) & (time <= stop)
        idd = np.trapezoid(signals["idd"][window], time[window]) / (time[window][-1] - time[window][0])
        records.append({
            "x0": x0, "xh": xh, "xn": xn,
            "read": xn - 2 * xh + x0,
            "skew": float(np.mean(skews)),
            "idd": idd,
        })
    return records


def gain_of(first, second, cycles):
    """mV per ps per cycle from two reads at different skews."""
    delta_skew = first["skew"] - second["skew"]
    if abs(delta_skew) < 0.5e-12:
        raise DataError("the two reads differ by less than 0.5 ps of skew")
    return (first["read"] - second["read"]) * 1e3 / (cycles * delta_skew * 1e12)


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
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("detect_fast", "detect_slow", "zero_fast", "no_injection"))
    parser.add_argument("data")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        time, signals = load(args.data)
        result = figures(reads(time, signals, args.vdd, args.cycles), args.bench, args.cycles)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
