#!/usr/bin/env python3
"""Figures from the whole-macro waveforms."""

import os
import pathlib
import re
import sys

import numpy

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import make_benches as plan  # noqa: E402

BITS_PER_MACRO = plan.WORDS * plan.BITS
SAMPLE_BEFORE_EDGE_NS = 0.2
OPEN_BEFORE_EDGE_NS = 0.1
MOVE_SHARE = 0.25


class MeasurementError(Exception):
    pass


def read_waves(folder, prefix):
    """All vectors of the wrdata files folder/prefix0, prefix1, ... on one time scale."""
    files = sorted(pathlib.Path(folder).glob(f"{prefix}[0-9]*"),
                   key=lambda path: int(path.name[len(prefix):]))
    if not files:
        raise MeasurementError(f"no waveform files {prefix}* in {folder}")
    waves = {}
    time = None
    for path in files:
        lines = path.read_text().splitlines()
        if len(lines) < 3:
            raise MeasurementError(f"{path.name} holds no samples")
        names = lines[0].split()
        try:
            table = numpy.array([[float(field) for field in line.split()] for line in lines[1:]])
        except ValueError as error:
            raise MeasurementError(f"{path.name}: unreadable sample ({error})") from None
        if table.ndim != 2 or table.shape[1] != len(names):
            raise MeasurementError(f"{path.name}: {len(names)} names but rows of another width")
        if names[0] != "time":
            raise MeasurementError(f"{path.name}: first column is {names[0]}, not time")
        if time is None:
            time = table[:, 0]
            if numpy.any(numpy.diff(time) <= 0):
                raise MeasurementError(f"{path.name}: time does not increase")
        elif table.shape[0] != time.size or not numpy.allclose(table[:, 0], time):
            raise MeasurementError(f"{path.name}: its time scale differs from the first file's")
        for index, name in enumerate(names[1:], start=1):
            waves[name.lower()] = table[:, index]
    waves["time"] = time
    return waves


def vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasurementError(f"vector {name} is missing") from None


def crossings(time, values, level, rising):
    """Times at which values pass level in the given direction, by linear interpolation."""
    above = values > level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, values, level, rising, start, stop):
    found = crossings(time, values, level, rising)
    found = found[(found >= start) & (found < stop)]
    return found[0] if found.size else None


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"no sample at {when * 1e9:.3f} ns")
    return float(numpy.interp(when, time, values))


def clock_edges(waves, vdd, count):
    time = waves["time"]
    edges = crossings(time, vector(waves, "v(clk)"), vdd / 2, rising=True)
    if edges.size != count:
        raise MeasurementError(f"{edges.size} rising clock edges, the pattern has {count}")
    return edges


def check_storage(waves, vdd, when, expected):
    """Every storage node must sit on the rail it was started on as the window opens."""
    time = waves["time"]
    if not expected:
        raise MeasurementError("no storage node to check")
    for name, one in expected.items():
        level = value_at(time, vector(waves, name), when)
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasurementError(f"{name} is at {level:.3f} V, between the rails, "
                                   f"at {when * 1e9:.2f} ns")
        if (level > vdd / 2) != bool(one):
            raise MeasurementError(f"{name} is at {level:.3f} V, on the other rail from its "
                                   f"start, at {when * 1e9:.2f} ns")
    return len(expected)


def saved_wordlines(waves):
    """Every wordline vector of the run, by row."""
    found = {}
    for name in waves:
        match = re.fullmatch(r"v\(xmacro\.wl(\d+)\)", name)
        if match:
            found[int(match.group(1))] = waves[name]
    return found


def checkerboard(waves, vdd, pattern, storage=None):
    time = waves["time"]
    period = plan.PERIOD_NS * 1e-9
    edges = clock_edges(waves, vdd, len(pattern))
    check_storage(waves, vdd, edges[0] - OPEN_BEFORE_EDGE_NS * 1e-9,
                  storage or plan.expected_storage())
    sae = vector(waves, "v(xmacro.sae)")
    precharge = vector(waves, "v(xmacro.pch_b)")
    write_enable = vector(waves, "v(xmacro.wde)")
    wordlines = saved_wordlines(waves)

    access = []
    splits = []
    gaps = []
    delays = []
    windows = []
    enables = []
    leads = []
    peaks = []
    errors = 0
    for cycle, ((operation, row, word), edge) in enumerate(zip(pattern, edges)):
        end = edge + period - SAMPLE_BEFORE_EDGE_NS * 1e-9
        for bit in range(plan.BITS):
            q = vector(waves, f"v(q{bit})")
            expected = (word >> bit) & 1
            if operation == "read":
                crossing = first_crossing(time, q, vdd / 2, bool(expected), edge, end)
                level = value_at(time, q, end) > vdd / 2
                if crossing is None or level != bool(expected):
                    errors += 1
                else:
                    access.append(crossing - edge)
            else:
                start = value_at(time, q, edge)
                window = (time >= edge) & (time <= end)
                if numpy.max(numpy.abs(q[window] - start)) > MOVE_SHARE * vdd:
                    errors += 1

        if operation == "read":
            fire = first_crossing(time, sae, vdd / 2, True, edge, end)
            if fire is None:
                raise MeasurementError(f"sense enable never rose in read cycle {cycle}")
            for bit in range(plan.BITS):
                line = value_at(time, vector(waves, f"v(xmacro.bl{bit})"), fire)
                line_b = value_at(time, vector(waves, f"v(xmacro.blb{bit})"), fire)
                sign = 1 if (word >> bit) & 1 else -1
                splits.append(sign * (line - line_b))

        wordline = vector(waves, f"v(xmacro.wl{row})")
        rise = first_crossing(time, wordline, vdd / 2, True, edge, end)
        if rise is None:
            raise MeasurementError(f"wordline {row} never rose in cycle {cycle}")
        delays.append(rise - edge)
        if operation == "read":
            windows.append(fire - rise)
        # The precharge PMOS conducts from about VDD - |Vtp|, so precharge counts as off only
        # above 90% of the supply and as on from the moment PCH_B falls below it.
        low = first_crossing(time, wordline, 0.1 * vdd, False, rise, end)
        on = first_crossing(time, precharge, 0.9 * vdd, False, edge, end)
        if low is None or on is None:
            raise MeasurementError(f"wordline {row} or precharge did not turn in cycle {cycle}")
        gaps.append(on - low)

        # time the first wordline of any row against precharge turning off
        # The window opens before the edge, so that a row pulsed by an address still moving
        # through the decoder counts as well, and it closes where the next one opens.
        opened = edge - SAMPLE_BEFORE_EDGE_NS * 1e-9
        off = first_crossing(time, precharge, 0.9 * vdd, True, opened, end)
        if off is None:
            raise MeasurementError(f"precharge never turned off in cycle {cycle}")
        first = min(found for found in (first_crossing(time, line, 0.1 * vdd, True, opened, end)
                                        for line in wordlines.values()) if found is not None)
        leads.append(first - off)

        # find the highest level of every unselected wordline
        window = (time >= opened) & (time < end)
        for other, line in wordlines.items():
            if other != row:
                peaks.append(numpy.max(line[window]) / vdd)

        if operation != "read":
            off = first_crossing(time, precharge, 0.9 * vdd, True, edge, end)
            enable = first_crossing(time, write_enable, 0.1 * vdd, True, edge, end)
            if off is None or enable is None:
                raise MeasurementError(f"precharge never turned off or write enable never rose "
                                       f"in write cycle {cycle}")
            enables.append(enable - off)

    if not access:
        raise MeasurementError("no read produced an output edge")
    if not enables:
        raise MeasurementError("the pattern has no write cycle to time write enable in")
    results = {
        "access_ns": max(access) * 1e9,
        "bit_errors": errors,
        "split_mv": min(splits) * 1e3,
        "wl_off_to_precharge_ps": min(gaps) * 1e12,
        "wl_delay_ps": max(delays) * 1e12,
        "sae_after_wl_ps": min(windows) * 1e12,
        "precharge_off_to_wde_ps": min(enables) * 1e12,
        "precharge_off_to_wl_ps": min(leads) * 1e12,
    }
    # A run that saved only the selected rows has no unselected wordline to judge, so it gets
    # no such figure rather than a zero.
    if peaks:
        results["unselected_wl_peak_pct"] = max(peaks) * 100
    return results


def extended(waves, vdd, index):
    """The checkerboard figures of one part of the extended run, with every storage node checked
    against the part's start state before its first edge and against its end state at its end."""
    pattern, words, q_word = plan.extended_part(index)
    rows = range(plan.WORDS)
    results = checkerboard(waves, vdd, pattern, plan.expected_storage(rows, words, q_word))
    end_words, end_q = plan.run_pattern(pattern, words, q_word)
    edges = clock_edges(waves, vdd, len(pattern))
    end = edges[-1] + (plan.PERIOD_NS - SAMPLE_BEFORE_EDGE_NS) * 1e-9
    if end > waves["time"][-1]:
        raise MeasurementError("the waveform ends before the last cycle does")
    results["end_nodes_checked"] = check_storage(waves, vdd, end,
                                                 plan.expected_storage(rows, end_words, end_q))
    return results


def power(waves, vdd, pattern):
    time = waves["time"]
    period = plan.PERIOD_NS * 1e-9
    edges = clock_edges(waves, vdd, len(pattern))
    check_storage(waves, vdd, edges[0] - OPEN_BEFORE_EDGE_NS * 1e-9, plan.expected_storage())
    start = edges[0]
    stop = start + len(pattern) * period
    if stop > time[-1] * (1 + 1e-9):
        raise MeasurementError("the waveform ends before the last cycle does")
    window = (time >= start) & (time <= stop)
    supplied = -vector(waves, "v(vdd)") * vector(waves, "i(vsupply)")
    watts = numpy.trapezoid(supplied[window], time[window]) / (time[window][-1] - time[window][0])
    if watts <= 0:
        raise MeasurementError(f"the supply delivers {watts:g} W, which is no power drawn")
    return {"power_mw": watts * 1e3}


def leakage(waves, vdd):
    time = waves["time"]
    start = plan.LEAK_START_NS * 1e-9
    stop = start + plan.LEAK_WINDOW_NS * 1e-9
    if time[-1] < stop * (1 - 1e-9):
        raise MeasurementError("the waveform ends before the averaging window does")
    check_storage(waves, vdd, start, plan.expected_storage())
    window = (time >= start) & (time <= stop)
    figures = {}
    for part, source in (("cells", "i(varray)"), ("columns", "i(vcolumn)"), ("rows", "i(vrow)")):
        current = -vector(waves, source)
        figures[f"leak_{part}_na"] = (numpy.trapezoid(current[window], time[window])
                                      / (time[window][-1] - time[window][0]) * 1e9)
    total = sum(figures.values())
    if total <= 0:
        raise MeasurementError(f"the macro draws {total:g} nA, which is no leakage")
    figures["leak_na_per_bit"] = total / BITS_PER_MACRO
    return figures


def bitline_split(waves, vdd):
    time = waves["time"]
    edges = crossings(time, vector(waves, "v(clk)"), vdd / 2, rising=True)
    if edges.size != 2:
        raise MeasurementError(f"{edges.size} rising clock edges, the bench has two: "
                               "an idle cycle and the read")
    read = edges[1]
    check_storage(waves, vdd, read - OPEN_BEFORE_EDGE_NS * 1e-9, plan.split_storage())
    sae = vector(waves, "v(sae)")
    if first_crossing(time, sae, vdd / 2, True, edges[0], read) is not None:
        raise MeasurementError("sense enable rose in the idle cycle")
    fire = first_crossing(time, sae, vdd / 2, True, read, time[-1])
    if fire is None:
        raise MeasurementError("sense enable never rose")
    line = value_at(time, vector(waves, "v(bl0)"), fire)
    line_b = value_at(time, vector(waves, "v(blb0)"), fire)
    return {"split_mv": (line_b - line) * 1e3}


def figures(bench, folder, vdd):
    if bench == "checkerboard":
        return checkerboard(read_waves(folder, "pattern"), vdd, plan.CHECKERBOARD)
    if bench == "model_read":
        return checkerboard(read_waves(folder, "pattern"), vdd, plan.MODEL_READ)
    if bench == "write_read":
        return checkerboard(read_waves(folder, "pattern"), vdd, plan.WRITE_READ)
    if bench.startswith("extended_"):
        index = bench[len("extended_"):]
        if not index.isdigit() or not 1 <= int(index) <= plan.EXTENDED_PARTS:
            raise MeasurementError(f"no bench named {bench}: the extended run has parts 1 to "
                                   f"{plan.EXTENDED_PARTS}")
        return extended(read_waves(folder, "pattern"), vdd, int(index))
    if bench == "power":
        return power(read_waves(folder, "pattern"), vdd, plan.POWER)
    if bench == "leakage":
        return leakage(read_waves(folder, "pattern"), vdd)
    if bench == "bitline_split":
        return bitline_split(read_waves(folder, "split"), vdd)
    raise MeasurementError(f"no bench named {bench}")


def main(argv):
    if len(argv) != 2:
        print("usage: waveforms.py BENCH (in a run folder named by SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        results = figures(argv[1], folder, vdd)
    except (KeyError, ValueError) as error:
        print(f"waveforms: missing or bad environment: {error}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"waveforms: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
