#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plots.py  Datasheet curves from a sign-off run
#------------------------------------------------------------------------------
"""Datasheet plots from the run folders of signoff.

    python3 scripts/plots.py SPEC_FOLDER LOW_RUN HIGH_RUN OUTPUT_FOLDER

SPEC_FOLDER holds the BENCH/CORNER run folders of signoff/moscount.toml
(linearity, period and model at tt, slow_cold and fast_hot). LOW_RUN and
HIGH_RUN are the run folders of the period bench at tt_3v0 and tt_3v6 of
crossings/crossings.toml. A missing run or figure stops the script.
"""

import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import linearity

CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
PERIODS = [20, 50, 200]
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class RunError(RuntimeError):
    pass


def run_folder(spec, bench, corner):
    folder = os.path.join(spec, bench, corner)
    if not os.path.isdir(folder):
        raise RunError(f"no run folder {folder}")
    return folder


def printed(folder, names):
    """Figures that a deck printed in its run.log."""
    path = os.path.join(folder, "run.log")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = VALUE.match(line)
            if match and match[1] in names:
                found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return found


def figure(width=6.4, height=3.4):
    fig, axes = plt.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return fig, axes


def save(fig, output, name):
    fig.tight_layout()
    fig.savefig(os.path.join(output, name))
    plt.close(fig)


#--- staircase, DNL and INL ------------------------------------------------------
def staircase(spec, output):
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 7.2), dpi=100, sharex=True)
    for corner in CORNERS:
        folder = run_folder(spec, "linearity", corner)
        out, _ = linearity.read_samples(os.path.join(folder, "samples.txt"))
        transfer = linearity.read_transfer(os.path.join(folder, "transfer.txt"))
        read = linearity.through(transfer, out)
        _, dnl, inl = linearity.nonlinearity(read)
        counts = range(len(out))
        top.plot(counts, out, color=COLOURS[corner], label=corner)
        middle.plot(counts[1:], dnl, color=COLOURS[corner], linewidth=0.8)
        bottom.plot(counts, inl, color=COLOURS[corner])
    top.set_ylabel("OUT (V)")
    middle.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("count")
    bottom.axhline(1.5, color="grey", linestyle="--", linewidth=0.8)
    bottom.axhline(-1.5, color="grey", linestyle="--", linewidth=0.8)
    top.legend(loc="upper right")
    for axes in (top, middle, bottom):
        axes.grid(True, linewidth=0.4, alpha=0.5)
    save(fig, output, "staircase.png")


#--- step against period -----------------------------------------------------------
def period(spec, output):
    fig, axes = figure()
    names = [f"step{period}_mv" for period in PERIODS]
    for corner in CORNERS:
        found = printed(run_folder(spec, "period", corner), names)
        axes.plot(PERIODS, [found[name] for name in names], "o-", color=COLOURS[corner], label=corner)
    axes.set_xscale("log")
    axes.minorticks_off()
    axes.set_xticks(PERIODS)
    axes.set_xticklabels([str(period) for period in PERIODS])
    axes.set_xlabel("photon period (ns)")
    axes.set_ylabel("mean step, 32 counts (mV)")
    axes.legend(loc="center left", bbox_to_anchor=(1.01, 0.5))
    save(fig, output, "period.png")


#--- step against supply ---------------------------------------------------------------
def supply(spec, low, high, output):
    fig, axes = figure()
    names = [f"step{period}_mv" for period in PERIODS]
    runs = [(3.0, low), (3.3, run_folder(spec, "period", "tt")), (3.6, high)]
    found = [(vdd, printed(folder, names)) for vdd, folder in runs]
    for period, name in zip(PERIODS, names):
        axes.plot([vdd for vdd, _ in found], [values[name] for _, values in found], "o-", label=f"{period} ns")
    axes.set_xlabel("VDD (V), tt, 27 °C")
    axes.set_ylabel("mean step, 32 counts (mV)")
    axes.legend(title="period")
    save(fig, output, "supply.png")


#--- model against transistors ---------------------------------------------------------
def compared(path):
    """The sample numbers and errors (LSB) of a model bench's comparison file."""
    samples, errors = [], []
    with open(path) as handle:
        if handle.readline().split() != ["sample", "transistor_volts", "model_volts", "error_lsb"]:
            raise RunError(f"{path}: no header")
        for line in handle:
            fields = line.split()
            samples.append(int(fields[0]))
            errors.append(float(fields[3]))
    return samples, errors


def model_axes(fig, axes, xlabel, output, name):
    axes.axhline(1, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-1, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("model − transistors (LSB)")
    axes.legend()
    save(fig, output, name)


def model(spec, output):
    fig, axes = figure()
    for corner in CORNERS:
        path = os.path.join(run_folder(spec, "model", corner), "compare.txt")
        # The staircase's sample n is taken after n counts
        counts, errors = compared(path)
        if len(counts) != 257:
            raise RunError(f"{path}: {len(counts)} counts")
        axes.plot(counts, errors, color=COLOURS[corner], label=corner)
    model_axes(fig, axes, "count", output, "model.png")


# The random record's errors against the time of each sample
def model_random(spec, output):
    fig, axes = figure()
    for corner in CORNERS:
        folder = run_folder(spec, "model", corner)
        path = os.path.join(folder, "random.compare.txt")
        with open(os.path.join(folder, "random.samples.txt")) as handle:
            times = [float(line) / 1000 for line in handle if line.strip()]
        _, errors = compared(path)
        if len(errors) != len(times) or len(errors) < 2:
            raise RunError(f"{path}: {len(errors)} samples against {len(times)} sample times")
        axes.plot(times, errors, color=COLOURS[corner], label=corner)
    model_axes(fig, axes, "time (µs), 400 random arrivals from 0.6 µs", output, "model_random.png")


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    spec, low, high, output = argv[1:]
    os.makedirs(output, exist_ok=True)
    try:
        staircase(spec, output)
        period(spec, output)
        supply(spec, low, high, output)
        model(spec, output)
        model_random(spec, output)
    except (OSError, RunError, linearity.SampleError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
