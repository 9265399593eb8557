#!/usr/bin/env python3
"""Largest-square read SNM of a bitcell butterfly."""

import os
import sys

import numpy as np

Q_NAME = "v(xcell.q)"
QB_NAME = "v(xcell.qb)"
Q_FILE = "butterfly_q.txt"
QB_FILE = "butterfly_qb.txt"
MIN_POINTS = 10


class ButterflyError(Exception):
    pass


def read_curve(path, forced):
    """Return (q, qb) arrays from one wrdata file whose forced node is `forced`."""
    if not os.path.isfile(path):
        raise ButterflyError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ButterflyError(f"{path}: empty")

    # locate columns by name
    header = [name.lower() for name in lines[0]]
    for name in (Q_NAME, QB_NAME):
        if header.count(name) != 1:
            raise ButterflyError(f"{path}: no single column {name} in the header")
    q_column = header.index(Q_NAME)
    qb_column = header.index(QB_NAME)

    # parse numbers
    rows = lines[1:]
    if len(rows) < MIN_POINTS:
        raise ButterflyError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ButterflyError(f"{path}: line {number} has {len(row)} columns, not {len(header)}")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise ButterflyError(f"{path}: not a number ({error})")
    if not np.all(np.isfinite(table)):
        raise ButterflyError(f"{path}: value that is not finite")
    q = table[:, q_column]
    qb = table[:, qb_column]

    # check the sweep
    swept = q if forced == "q" else qb
    if not np.all(np.diff(swept) > 0):
        raise ButterflyError(f"{path}: forced node {forced} does not rise at every step")
    return q, qb


def lobes(curve_q, curve_qb):
    """Largest square of each lobe as (low, high), low being the state with q at 0.

    curve_q holds qb = f(q) with q forced, curve_qb holds q = g(qb) with qb forced. On each
    line q - qb = c the side of the largest square is the distance in q between the curves,
    and both curves are piecewise linear in c, so evaluating at their breakpoints is exact.
    """
    # rotate both curves onto c = q - qb
    q_a, qb_a = curve_q
    c_a = q_a - qb_a
    q_b, qb_b = curve_qb
    c_b = (q_b - qb_b)[::-1]
    q_b = q_b[::-1]
    for name, c in (("q sweep", c_a), ("qb sweep", c_b)):
        if not np.all(np.diff(c) > 0):
            raise ButterflyError(f"{name}: curve is not a falling transfer characteristic")

    # sample the gap on the common range
    low = max(c_a[0], c_b[0])
    high = min(c_a[-1], c_b[-1])
    if not high > low:
        raise ButterflyError("curves share no range of q - qb")
    c = np.union1d(c_a, c_b)
    c = c[(c >= low) & (c <= high)]
    gap = np.interp(c, c_a, q_a) - np.interp(c, c_b, q_b)

    # find the metastable crossing
    signed = [(index, value > 0) for index, value in enumerate(gap) if value != 0]
    falls = [(signed[k][0], signed[k + 1][0]) for k in range(len(signed) - 1)
             if signed[k][1] and not signed[k + 1][1]]
    if len(falls) != 1:
        raise ButterflyError(f"butterfly has {len(falls)} metastable crossings, exactly 1 needed")
    last_positive, first_negative = falls[0]

    low_lobe = float(np.max(gap[:first_negative]))
    high_lobe = float(np.max(-gap[last_positive + 1:]))
    return low_lobe, high_lobe


def main(argv):
    # pick the input files
    if len(argv) == 2:
        q_path, qb_path = argv
    elif not argv and os.environ.get("SIGNOFF_DIR"):
        q_path = os.path.join(os.environ["SIGNOFF_DIR"], Q_FILE)
        qb_path = os.path.join(os.environ["SIGNOFF_DIR"], QB_FILE)
    else:
        print("usage: butterfly.py [Q_CURVE QB_CURVE], or SIGNOFF_DIR set", file=sys.stderr)
        return 2

    try:
        print(f"butterfly: reading {q_path} and {qb_path}", file=sys.stderr)
        low_lobe, high_lobe = lobes(read_curve(q_path, "q"), read_curve(qb_path, "qb"))
    except ButterflyError as error:
        print(f"butterfly: {error}, no figure", file=sys.stderr)
        return 1

    print(f"snm_low_mv = {low_lobe * 1e3:.2f}")
    print(f"snm_high_mv = {high_lobe * 1e3:.2f}")
    print(f"snm_mv = {min(low_lobe, high_lobe) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
