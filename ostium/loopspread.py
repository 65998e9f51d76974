"""Offset and gain of the transistor loop under mismatch, from the conv runs of one signoff sim."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

from ostium import model, reconstruct

GAIN_INPUT = 80e-9
SEED = re.compile(r"^\.option\b.*\bseed=(\d+)", re.M | re.I)
MISMATCH = re.compile(r"^\.lib\s.*_mismatch\s*$", re.M | re.I)
IIN = re.compile(r"^\.param\s+iin=(\S+)\s*$", re.M | re.I)


class SpreadError(RuntimeError):
    pass


def read_run(folder):
    """(seed, applied current, charge balance) of one conv run folder. The run's start is checked on
    the way: its rebuilt current must lie within one integrator step of the balance."""
    header = (folder / "header.spice").read_text()
    seed, iin = SEED.search(header), IIN.search(header)
    if not seed or not iin:
        raise SpreadError(f"{folder / 'header.spice'} names no seed or no iin")
    log = folder / "command.log"
    figures = model.read_figures(log.read_text(errors="replace"), ("iin_balance_na", "iin_rebuilt_na", "window_cycles"), log)
    applied, balance = reconstruct.spice_number(iin[1]), figures["iin_balance_na"] * 1e-9
    check_start(figures["iin_rebuilt_na"] * 1e-9, balance, applied, figures["window_cycles"], log)
    return int(seed[1]), applied, balance


def check_start(rebuilt, balance, applied, cycles, source):
    """A window can miss its current by one integrator step, (Iref + |Iin|)·Tclk, over its length.
    The balance adds back the charge on the electrode, so a start away from the instance's own
    equilibrium shows as a rebuilt current further than that from the balance."""
    step = (reconstruct.IREF + abs(applied)) / cycles
    if not abs(rebuilt - balance) <= step:
        raise SpreadError(f"{source}: rebuilt {rebuilt * 1e9:.4f} nA lies {abs(rebuilt - balance) * 1e9:.4f} nA from "
                          f"the balance {balance * 1e9:.4f} nA, more than one integrator step of {step * 1e9:.4f} nA")


def pairs(runs):
    """Balance at 0 and at GAIN_INPUT for each seed that has both."""
    found = {}
    for seed, applied, balance in runs:
        key = 0 if applied == 0 else 1 if math.isclose(applied, GAIN_INPUT) else None
        if key is None:
            raise SpreadError(f"seed {seed}: a run at {applied * 1e9:g} nA, neither 0 nor {GAIN_INPUT * 1e9:g} nA")
        if key in found.setdefault(seed, {}):
            raise SpreadError(f"seed {seed}: two runs at {applied * 1e9:g} nA")
        found[seed][key] = balance
    missing = [seed for seed, both in found.items() if len(both) != 2]
    if missing:
        raise SpreadError(f"seeds {missing} lack a run at 0 or at {GAIN_INPUT * 1e9:g} nA")
    return [(both[0], both[1]) for _, both in sorted(found.items())]


def spread(paired):
    """Offset (A) and gain error (%) of each sample."""
    offsets = [zero for zero, _ in paired]
    gains = [100 * ((high - zero) / GAIN_INPUT - 1) for zero, high in paired]
    return offsets, gains


def summary(values):
    """Mean, sigma, and the standard errors of both for a normal sample."""
    count = len(values)
    if count < 3:
        raise SpreadError(f"{count} samples are too few for a spread")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return mean, sigma, sigma / math.sqrt(count), sigma / math.sqrt(2 * (count - 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the conv bench's folder of a signoff sim run, such as build/sim/loopspread/spec/conv")
    args = parser.parse_args(argv)
    try:
        folders = sorted(path.parent for path in args.runs.glob("*/command.log"))
        runs = [read_run(folder) for folder in folders if MISMATCH.search((folder / "header.spice").read_text())]
        offsets, gains = spread(pairs(runs))
        print(f"samples = {len(offsets)}")
        for name, values, scale in (("offset_na", offsets, 1e9), ("gain_error_pct", gains, 1)):
            mean, sigma, mean_error, sigma_error = summary([value * scale for value in values])
            print(f"{name}_mean = {mean:.4f}")
            print(f"{name}_sigma = {sigma:.4f}")
            print(f"{name}_mean_error = {mean_error:.4f}")
            print(f"{name}_sigma_error = {sigma_error:.4f}")
            print(f"{name}_low = {mean - 3 * sigma:.4f}")
            print(f"{name}_high = {mean + 3 * sigma:.4f}")
    except (OSError, SpreadError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
