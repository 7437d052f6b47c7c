#!/usr/bin/env python3
#------------------------------------------------------------------------------
# linearity.py  Step, DNL and INL from a sampled staircase
#------------------------------------------------------------------------------
"""DNL and INL of the counter staircase at the column, endpoint fit.

DNL and INL follow Ma, Wu and Xu, "Compact SPAD pixels with fast and
accurate photon counting in the analog domain" (J. Semicond. 42(5),
Section 3.2, Eqs. 3 and 4), with the LSB taken as the mean step between
the end points.
"""

import bisect
import math
import os
import sys

COUNTS = 256
READ_COUNTS = 32


class SampleError(ValueError):
    pass


def read_samples(path, counts=COUNTS):
    """Return (out, col) lists from lines 'index out_volts col_volts'."""
    out, col = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 3:
                raise SampleError(f"{path}:{number}: expected 3 fields, got {len(fields)}")
            try:
                index = int(fields[0])
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise SampleError(f"{path}:{number}: not a number: {line.strip()}")
            if index != len(out):
                raise SampleError(f"{path}:{number}: index {index}, expected {len(out)}")
            if not all(math.isfinite(value) for value in values):
                raise SampleError(f"{path}:{number}: value not finite")
            out.append(values[0])
            col.append(values[1])
    if len(out) != counts + 1:
        raise SampleError(f"{path}: {len(out)} samples, expected {counts + 1}")
    return out, col


def read_transfer(path):
    """Return (out, col) of the follower's DC transfer, OUT rising."""
    out, col = [], []
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["out_volts", "col_volts"]:
            raise SampleError(f"{path}: no transfer header")
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if len(fields) != 2:
                raise SampleError(f"{path}:{number}: expected 2 fields, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise SampleError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(value) for value in values):
                raise SampleError(f"{path}:{number}: value not finite")
            if out and values[0] <= out[-1]:
                raise SampleError(f"{path}:{number}: OUT does not rise")
            out.append(values[0])
            col.append(values[1])
    if len(out) < 10:
        raise SampleError(f"{path}: {len(out)} transfer points, expected at least 10")
    return out, col


def through(transfer, levels):
    """Column reading of each OUT level, by linear interpolation."""
    table_out, table_col = transfer
    readings = []
    for level in levels:
        if not table_out[0] <= level <= table_out[-1]:
            raise SampleError(f"OUT level {level} outside the transfer table")
        index = bisect.bisect_right(table_out, level) - 1
        index = min(index, len(table_out) - 2)
        span = table_out[index + 1] - table_out[index]
        share = (level - table_out[index]) / span
        readings.append(table_col[index] + share * (table_col[index + 1] - table_col[index]))
    return readings


def nonlinearity(levels):
    """Return (lsb, dnl, inl) of a staircase; dnl[i-1] belongs to step i."""
    counts = len(levels) - 1
    if counts < 2:
        raise SampleError("a staircase needs at least two steps")
    lsb = (levels[-1] - levels[0]) / counts
    if lsb == 0:
        raise SampleError("the staircase does not move")
    dnl = [(levels[i] - levels[i - 1] - lsb) / lsb for i in range(1, counts + 1)]
    inl = [(levels[i] - levels[0] - i * lsb) / lsb for i in range(counts + 1)]
    return lsb, dnl, inl


def worst(values):
    """Largest magnitude, sign kept."""
    return max(values, key=abs)


def measure(out, col, transfer, read_counts=READ_COUNTS):
    """Figures of one staircase sampled at OUT, read at the column.

    The column reading of each count is OUT passed through the follower's
    DC transfer; col is the column as it tracked while counting.
    """
    read = through(transfer, out)
    out_lsb, out_dnl, out_inl = nonlinearity(out)
    read_lsb, read_dnl, read_inl = nonlinearity(read)
    _, track_dnl, track_inl = nonlinearity(col)
    out_swing = out[-1 - read_counts] - out[-1]
    if out_swing == 0:
        raise SampleError("OUT does not move over the last counts")
    return {
        "step_mv":       -out_lsb * 1e3,
        "dnl_lsb":       abs(worst(read_dnl)),
        "inl_lsb":       abs(worst(read_inl)),
        "read_gain":     (read[-1 - read_counts] - read[-1]) / out_swing,
        "col_step_mv":   -read_lsb * 1e3,
        "first_step_pct": 100 * out_dnl[0],
        "dnl_out_lsb":   abs(worst(out_dnl)),
        "inl_out_lsb":   abs(worst(out_inl)),
        "dnl_track_lsb": abs(worst(track_dnl)),
        "inl_track_lsb": abs(worst(track_inl)),
    }


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    samples = argv[1] if len(argv) > 1 else os.path.join(folder, "samples.txt")
    table = argv[2] if len(argv) > 2 else os.path.join(folder, "transfer.txt")
    try:
        out, col = read_samples(samples)
        figures = measure(out, col, read_transfer(table))
    except (OSError, SampleError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
