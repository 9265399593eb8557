#!/usr/bin/env python3
"""Sense amplifier regeneration time constant"""

import math
import os
import re
import sys

STEP_LINE = re.compile(r"^run (\d+) input (\S+) mV decision ([01]) resolve (\S+) ps\s*$", re.M)
OFFSET_LINE = re.compile(r"^offset_mv = (\S+)\s*$", re.M)

# Steps between these distances from the trip point (mV) enter the fit. Nearer steps carry the
# bisection's own error, and farther ones leave the small-signal regeneration.
NEAREST_MV = 0.1
FARTHEST_MV = 10.0
# The fitted steps must span at least this ratio of distances
SPAN = 8.0


class RegenerationError(Exception):
    pass


def read_steps(log):
    """Bisection steps as (input in mV, resolve time in ps or None), and the offset in mV."""
    offsets = OFFSET_LINE.findall(log)
    if len(offsets) != 1:
        raise RegenerationError(f"expected one offset_mv line, found {len(offsets)}")
    steps = []
    for _, input_mv, _, resolve_ps in STEP_LINE.findall(log):
        try:
            value = float(resolve_ps)
            steps.append((float(input_mv), value if value > 0 else None))
        except ValueError:
            raise RegenerationError(f"step not understood: input {input_mv}, resolve {resolve_ps}") from None
    if not steps:
        raise RegenerationError("no bisection steps in the log")
    try:
        offset = float(offsets[0])
    except ValueError:
        raise RegenerationError(f"offset_mv is not a number: {offsets[0]}") from None
    return steps, offset


def time_constant(steps, offset_mv):
    """Fit resolve time against the log of the distance from the trip point; tau in ps."""
    points = [(math.log(abs(input_mv - offset_mv)), resolve_ps) for input_mv, resolve_ps in steps
              if resolve_ps is not None and NEAREST_MV <= abs(input_mv - offset_mv) <= FARTHEST_MV]
    if len(points) < 3:
        raise RegenerationError(f"{len(points)} steps between {NEAREST_MV} and {FARTHEST_MV} mV "
                                "from the trip point, the fit needs 3")
    logs = [point[0] for point in points]
    if max(logs) - min(logs) < math.log(SPAN):
        raise RegenerationError(f"the fitted steps span less than a ratio of {SPAN:g}")
    mean_log = sum(logs) / len(points)
    mean_time = sum(point[1] for point in points) / len(points)
    slope = (sum((x - mean_log) * (y - mean_time) for x, y in points)
             / sum((x - mean_log) ** 2 for x in logs))

    # a smaller input must take longer
    tau = -slope
    if tau <= 0:
        raise RegenerationError(f"resolve time does not grow as the input shrinks (tau {tau:g} ps)")
    return tau


def main(argv):
    if len(argv) != 1:
        print("usage: regeneration.py (in a run folder named by SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        with open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log")) as handle:
            log = handle.read()
        tau = time_constant(*read_steps(log))
    except KeyError as error:
        print(f"regeneration: missing environment: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"regeneration: {error}", file=sys.stderr)
        return 1
    except RegenerationError as error:
        print(f"regeneration: {error}", file=sys.stderr)
        return 1
    print(f"tau_ps = {tau:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
