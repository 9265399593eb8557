#!/usr/bin/env python3
"""Whole-macro testbench writer."""

import functools
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "spice"))

import make_array  # noqa: E402

# The whole-macro decks simulate the extracted array, whose netlist is flat (x1/n becomes x1_n)
ARRAY_FLAT = True


WORDS = 16
BITS = 16
PERIOD_NS = 8.0
FIRST_EDGE_NS = 4.0
EDGE_NS = 0.1
SETUP_NS = 0.5
HOLD_NS = 0.5
RIPPLE_PP = 0.1
RIPPLE_PERIOD_NS = 4.0
RIPPLE_EDGE_NS = 0.2
# Each read meets the ripple half a nanosecond later in its period than the one before. The six
# reads then include the phases of the slowest access and of the smallest split in the ripple sweep.
RIPPLE_STEP_NS = 0.5
SUPPLY_OHMS = 2
Q_WIRE = "10f"
STEP = "10p"
LEAK_START_NS = 20.0
LEAK_WINDOW_NS = 20.0
# The split bench clocks one idle cycle before its read, so that the sense timer's stacked
# stages start from the state of a running macro and not from the operating point: the first
# edge after the operating point fires SAE 12 ps later at tt, which widened the window by 12%.
SPLIT_WARM_EDGE_NS = 0.5
SPLIT_WARM_HIGH_NS = 1.0
# The idle cycle's low phase is 2.5 ns rather than the macro's 4 ns, and the run stops 1.4 ns after
# the read's edge, 0.23 ns after the slowest sample's SAE at ss. The bench runs 155 times in CI,
# and the shorter deck saves a third of its time. Its nominal split fell by 0.5 to 0.7% at the five
# corners with the shorter low phase, and the earlier stop moves no figure, because nothing after
# SAE is measured.
SPLIT_WARM_LOW_NS = 2.5
SPLIT_EDGE_NS = SPLIT_WARM_EDGE_NS + SPLIT_WARM_HIGH_NS + SPLIT_WARM_LOW_NS
POWER_TAIL_NS = 1.0
SPLIT_AFTER_NS = 1.4

# Options of the whole-macro decks
MACRO_OPTIONS = [
    "* Skip the direct Newton solve of the operating point, which fails at ss and 0 C and",
    "* leaves gmin stepping to crawl from its end.",
    "* Solve with KLU. Sparse 1.3 reorders its matrix where a pivot grows small, and at ss and fs",
    "* its new order carried five times the fill-in, so each factorization took twelve times as long.",
    ".option method=gear reltol=1e-4 noopiter klu",
]

# Cycles of each pattern: (operation, row, word), operation read, write or both
# The checkerboard reads each row twice after its last write, so that a read that upsets its own
# cells shows as bit errors in the second read.
CHECKERBOARD = [
    ("write", 0, 0x5555),
    ("write", 15, 0xAAAA),
    ("read", 0, 0x5555),
    ("read", 15, 0xAAAA),
    ("both", 15, 0x5555),
    ("write", 0, 0xAAAA),
    ("read", 15, 0x5555),
    ("read", 0, 0xAAAA),
    ("read", 15, 0x5555),
    ("read", 0, 0xAAAA),
]
# The model bench's read on transistors: each read changes every Q
MODEL_READ = [
    ("write", 0, 0x5555),
    ("read", 0, 0x5555),
    ("write", 15, 0xAAAA),
    ("read", 15, 0xAAAA),
]
# A write and its read, for the ripple phase sweep and the crossings
WRITE_READ = [
    ("write", 0, 0x5555),
    ("read", 0, 0x5555),
]
# The full pattern of the extended run: the checkerboard on every row, then its inverse, each
# written and read back in blocks of eight rows. The checkerboard's blocks go upward and the
# inverse's downward, so that every read changes every Q.
EXTENDED_BLOCK = 8
EXTENDED = []
for _inverse in (False, True):
    _words = [(0x5555 if row % 2 == 0 else 0xAAAA) ^ (0xFFFF if _inverse else 0) for row in range(WORDS)]
    _blocks = [range(first, first + EXTENDED_BLOCK) for first in range(0, WORDS, EXTENDED_BLOCK)]
    for _block in (_blocks[::-1] if _inverse else _blocks):
        EXTENDED += [("write", row, _words[row]) for row in _block]
        EXTENDED += [("read", row, _words[row]) for row in (_block[::-1] if _inverse else _block)]
# It runs as four decks of 16 cycles side by side, one block each. Each deck starts from the state
# that the blocks before it leave, and checks every storage node at its start and at its end.
EXTENDED_PARTS = 4
# Each deck prints a line to its log every four cycles
EXTENDED_PROGRESS_CYCLES = 4
# The checkerboard prints a line every two cycles
CHECKERBOARD_PROGRESS_CYCLES = 2
# Three writes and their reads, of two words on three rows: 6 cycles gave 0.26% less power than
# 10 at tt in 37% less time.
POWER = []
for _index in range(3):
    _row = (5 * _index) % WORDS
    _word = 0x5555 if _index % 2 == 0 else 0xAAAA
    POWER += [("write", _row, _word), ("read", _row, _word)]

# Rows 0 and 15 start opposite to their first write, and the output
# latches opposite to the first read, so every read moves every Q.
START_WORDS = [0xAAAA if row % 2 == 0 else 0x5555 for row in range(WORDS)]
START_Q = 0xAAAA


def edge_ns(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def controls(operation):
    return {"read": (1, 0), "write": (0, 1), "both": (1, 1), "idle": (0, 0)}[operation]


def pin_levels(cycle):
    operation, row, word = cycle
    read_enable, write_enable = controls(operation)
    levels = {"RE": read_enable, "WE": write_enable}
    for bit in range(4):
        levels[f"A{bit}"] = (row >> bit) & 1
    for bit in range(BITS):
        levels[f"D{bit}"] = (word >> bit) & 1 if write_enable else 0
    return levels


def pwl_points(values, windowed, vdd="vdd"):
    """Points of one input: each cycle's level, held only around its edge when windowed."""
    points = [(0.0, values[0] if not windowed else 1 - values[0])]
    for cycle, level in enumerate(values):
        edge = edge_ns(cycle)
        if windowed:
            for start, value in ((edge - SETUP_NS, level), (edge + HOLD_NS, 1 - level)):
                if points[-1][1] != value:
                    points.append((start - EDGE_NS / 2, points[-1][1]))
                    points.append((start + EDGE_NS / 2, value))
        else:
            start = edge - PERIOD_NS / 2
            if points[-1][1] != level:
                points.append((start - EDGE_NS / 2, points[-1][1]))
                points.append((start + EDGE_NS / 2, level))
    return " ".join(f"{time:.3f}n {{{vdd}*{value}}}" for time, value in points)


def clock_pwl(cycles, vdd="vdd"):
    points = ["0 0"]
    for cycle in range(cycles):
        edge = edge_ns(cycle)
        fall = edge + PERIOD_NS / 2
        points += [f"{edge - EDGE_NS / 2:.3f}n 0", f"{edge + EDGE_NS / 2:.3f}n {{{vdd}}}",
                   f"{fall - EDGE_NS / 2:.3f}n {{{vdd}}}", f"{fall + EDGE_NS / 2:.3f}n 0"]
    return " ".join(points)


def ripple_pwl(shifts_ns, stop_ns):
    """Square ripple on the supply, delayed by one step at each shift time."""
    half = RIPPLE_PERIOD_NS / 2
    low = f"{{vdd-{RIPPLE_PP / 2}}}"
    high = f"{{vdd+{RIPPLE_PP / 2}}}"
    level = True
    points = [f"0 {high}"]
    time = half
    pending = sorted(shifts_ns)
    while time < stop_ns:
        while pending and pending[0] <= time:
            time += RIPPLE_STEP_NS
            pending.pop(0)
        before, after = (high, low) if level else (low, high)
        points += [f"{time - RIPPLE_EDGE_NS / 2:.3f}n {before}",
                   f"{time + RIPPLE_EDGE_NS / 2:.3f}n {after}"]
        level = not level
        time += half
    return " ".join(points)


def pin_list():
    return (["CLK", "RE", "WE"] + [f"A{i}" for i in range(4)]
            + [f"D{i}" for i in range(BITS)] + [f"Q{i}" for i in range(BITS)])


def drivers(pattern, windowed):
    lines = ["* input drivers on a clean supply",
             "Vbench vbench 0 {vdd}",
             f"Vclk clk_src 0 pwl({clock_pwl(len(pattern))})",
             "Xbuf_clk CLK clk_src vbench 0 sg13g2_buf_8"]
    levels = [pin_levels(cycle) for cycle in pattern]
    for pin in ["RE", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(BITS)]:
        values = [level[pin] for level in levels]
        lines.append(f"V{pin.lower()} {pin.lower()}_src 0 pwl({pwl_points(values, windowed)})")
        lines.append(f"Xbuf_{pin.lower()} {pin} {pin.lower()}_src vbench 0 sg13g2_buf_2")
    lines += ["", "* output loads"]
    for bit in range(BITS):
        lines.append(f"Xload_q{bit} q{bit}_load Q{bit} vbench 0 sg13g2_buf_1")
        lines.append(f"Xwire_q{bit} Q{bit} 0 cparasitic c={Q_WIRE}")
    return lines


def timer_hint(prefix):
    """Operating-point hint for the sense timer, whose chain does not converge from zero at ss."""
    return [f".nodeset v({prefix}xtimer.clk_t)=0 v({prefix}xtimer.clk_b)={{vdd}}"]


def run_pattern(pattern, words, q_word):
    """The words of the array and the output word after a pattern, from a given start."""
    words = list(words)
    for operation, row, word in pattern:
        if operation in ("write", "both"):
            words[row] = word
        elif operation == "read":
            q_word = words[row]
    return words, q_word


def extended_part(index):
    """Pattern, start words and start output word of part index, 1 to EXTENDED_PARTS."""
    if not 1 <= index <= EXTENDED_PARTS:
        raise ValueError(f"the extended run has parts 1 to {EXTENDED_PARTS}, not {index}")
    size = len(EXTENDED) // EXTENDED_PARTS
    words, q_word = run_pattern(EXTENDED[:size * (index - 1)], START_WORDS, START_Q)
    return EXTENDED[size * (index - 1):size * index], words, q_word


def expected_storage(rows=(0, WORDS - 1), words=START_WORDS, q_word=START_Q):
    """Saved storage nodes and the level each holds at the start (at power-up by default)."""
    levels = {}
    for row in rows:
        for bit in range(BITS):
            one = (words[row] >> bit) & 1
            cell = f"xr{row}c{bit}"
            for node, level in (("q", one), ("qb", 1 - one)):
                levels[f"v({make_array.storage_node('xmacro.xarray', cell, node, ARRAY_FLAT)})"] = level
    for bit in range(BITS):
        one = (q_word >> bit) & 1
        levels[f"v(xmacro.xsense{bit}.latch_q)"] = one
        levels[f"v(xmacro.xsense{bit}.latch_qb)"] = 1 - one
    return levels


def initial_state(vdd_value, words=START_WORDS, q_word=START_Q):
    lines = ["* storage nodes at the start"]
    lines += make_array.ic_lines("xmacro.xarray", words, "{vdd}", flat=ARRAY_FLAT)
    for bit in range(BITS):
        one = (q_word >> bit) & 1
        lines.append(f".ic v(xmacro.xsense{bit}.latch_q)={{vdd*{one}}}")
        lines.append(f".nodeset v(xmacro.xsense{bit}.latch_qb)={{vdd*{1 - one}}}")
    return lines + timer_hint("xmacro.")


def storage_vectors(rows=(0, WORDS - 1)):
    return list(expected_storage(rows))


def read_vectors():
    """What the measurements of rows 0 and 15 need from a whole-macro run. Every wordline is
    saved, so that a row pulsed by an address still moving through the decoder shows."""
    return (["v(CLK)", "v(xmacro.sae)", "v(xmacro.pch_b)", "v(xmacro.wde)"]
            + [f"v(xmacro.wl{row})" for row in range(WORDS)]
            + [f"v(Q{bit})" for bit in range(BITS)]
            + [f"v(xmacro.bl{bit})" for bit in range(BITS)]
            + [f"v(xmacro.blb{bit})" for bit in range(BITS)]
            + storage_vectors())


def control_block(stop_ns, vectors, data_file, progress=()):
    """The transient, then the saved vectors written out. Each (time_ns, text) in progress pauses
    the transient at that time, prints the text to the run's log and resumes, so that a long run
    reports how far it has come."""
    lines = [".control"]
    lines += [f"stop when time = {time_ns:g}n" for time_ns, _ in progress]
    lines.append(f"tran {STEP} {stop_ns:g}n")
    for _, text in progress:
        lines += [f"echo \"{text}\"", "resume"]
    lines += ["linearize", "set wr_singlescale", "set wr_vecnames", "option numdgt=5"]
    chunk = 40
    for start in range(0, len(vectors), chunk):
        part = " ".join(vectors[start:start + chunk])
        lines.append(f"wrdata {data_file}{start // chunk} {part}")
    lines += ["rusage time", "echo \"pattern_written = 1\"", ".endc"]
    return lines


def checkerboard(vdd_value=1.2):
    pattern = CHECKERBOARD
    stop = edge_ns(len(pattern))
    reads = [edge_ns(cycle) for cycle, (operation, _, _) in enumerate(pattern) if operation == "read"]
    shifts = [edge - PERIOD_NS / 2 for edge in reads]
    macro_pins = " ".join(pin_list())
    vectors = read_vectors()
    lines = [
        "Badlane checkerboard on a rippled supply",
        "* Generated by benches/make_benches.py; edit the script, not this file.",
        ".include spice/badlane.sp",
        *MACRO_OPTIONS,
        "",
        "* rippled supply through the source impedance",
        f"Vripple vripple 0 pwl({ripple_pwl(shifts, stop)})",
        f"Rsupply vripple VDD {SUPPLY_OHMS}",
        "",
    ]
    lines += drivers(pattern, windowed=True)
    lines += ["", "* macro", f"Xmacro {macro_pins} VDD 0 badlane", ""]
    lines += initial_state(vdd_value)
    lines += ["", ".save " + " ".join(vectors), ""]
    progress = [(edge_ns(cycle), f"checkerboard: {cycle} of {len(pattern)} cycles simulated")
                for cycle in range(CHECKERBOARD_PROGRESS_CYCLES, len(pattern),
                                   CHECKERBOARD_PROGRESS_CYCLES)]
    lines += control_block(stop, vectors, "pattern", progress)
    lines += [".end", ""]
    return "\n".join(lines)


def write_read(vdd_value=1.2):
    """A write and its read, with the ripple's phase set by the parameter ripple_delay."""
    pattern = WRITE_READ
    stop = edge_ns(len(pattern))
    macro_pins = " ".join(pin_list())
    vectors = read_vectors()
    lines = [
        "Badlane write and read on a rippled supply of set phase",
        "* Generated by benches/make_benches.py; edit the script, not this file.",
        ".include spice/badlane.sp",
        *MACRO_OPTIONS,
        "",
        "* rippled supply through the source impedance, delayed by ripple_delay",
        ".param ripple_delay=0",
        f"Vripple vripple 0 pwl({ripple_pwl([], stop)}) td={{ripple_delay}}",
        f"Rsupply vripple VDD {SUPPLY_OHMS}",
        "",
    ]
    lines += drivers(pattern, windowed=True)
    lines += ["", "* macro", f"Xmacro {macro_pins} VDD 0 badlane", ""]
    lines += initial_state(vdd_value)
    lines += ["", ".save " + " ".join(vectors), ""]
    lines += control_block(stop, vectors, "pattern")
    lines += [".end", ""]
    return "\n".join(lines)


def model_read(vdd_value=1.2):
    """The model bench's four cycles on a quiet supply, timed as the checkerboard's reads."""
    pattern = MODEL_READ
    stop = edge_ns(len(pattern))
    macro_pins = " ".join(pin_list())
    vectors = read_vectors()
    lines = [
        "Badlane write and read of two rows on a quiet supply, for the model bench",
        "* Generated by benches/make_benches.py; edit the script, not this file.",
        ".include spice/badlane.sp",
        *MACRO_OPTIONS,
        "",
        "Vsupply VDD 0 {vdd}",
        "",
    ]
    lines += drivers(pattern, windowed=True)
    lines += ["", "* macro", f"Xmacro {macro_pins} VDD 0 badlane", ""]
    lines += initial_state(vdd_value)
    lines += ["", ".save " + " ".join(vectors), ""]
    progress = [(edge_ns(cycle), f"model read: {cycle} of {len(pattern)} cycles simulated")
                for cycle in range(1, len(pattern))]
    lines += control_block(stop, vectors, "pattern", progress)
    lines += [".end", ""]
    return "\n".join(lines)


def extended(index, vdd_value=1.2):
    """One part of the full 16-word pattern on a quiet supply, every storage node checked."""
    pattern, words, q_word = extended_part(index)
    stop = edge_ns(len(pattern))
    macro_pins = " ".join(pin_list())
    rows = range(WORDS)
    vectors = (["v(CLK)", "v(xmacro.sae)", "v(xmacro.pch_b)", "v(xmacro.wde)"]
               + [f"v(xmacro.wl{row})" for row in rows]
               + [f"v(Q{bit})" for bit in range(BITS)]
               + [f"v(xmacro.bl{bit})" for bit in range(BITS)]
               + [f"v(xmacro.blb{bit})" for bit in range(BITS)]
               + storage_vectors(rows))
    lines = [
        f"Badlane full pattern, checkerboard and inverse on every row, part {index} of {EXTENDED_PARTS}",
        "* Generated by benches/make_benches.py; edit the script, not this file.",
        ".include spice/badlane.sp",
        *MACRO_OPTIONS,
        "",
        "Vsupply VDD 0 {vdd}",
        "",
    ]
    lines += drivers(pattern, windowed=True)
    lines += ["", "* macro", f"Xmacro {macro_pins} VDD 0 badlane", ""]
    lines += initial_state(vdd_value, words, q_word)
    lines += ["", ".save " + " ".join(vectors), ""]
    progress = [(edge_ns(cycle), f"extended part {index}: {cycle} of {len(pattern)} cycles simulated")
                for cycle in range(EXTENDED_PROGRESS_CYCLES, len(pattern), EXTENDED_PROGRESS_CYCLES)]
    lines += control_block(stop, vectors, "pattern", progress)
    lines += [".end", ""]
    return "\n".join(lines)


def power(vdd_value=1.2):
    pattern = POWER
    stop = edge_ns(len(pattern)) + POWER_TAIL_NS
    macro_pins = " ".join(pin_list())
    vectors = ["v(CLK)", "v(VDD)", "i(Vsupply)"] + storage_vectors()
    lines = [
        "Badlane supply power, alternating writes and reads",
        "* Generated by benches/make_benches.py; edit the script, not this file.",
        ".include spice/badlane.sp",
        *MACRO_OPTIONS,
        "",
        "Vsupply VDD 0 {vdd}",
        "",
    ]
    lines += drivers(pattern, windowed=False)
    lines += ["", "* macro", f"Xmacro {macro_pins} VDD 0 badlane", ""]
    lines += initial_state(vdd_value)
    lines += ["", ".save " + " ".join(vectors), ""]
    lines += control_block(stop, vectors, "pattern")
    lines += [".end", ""]
    return "\n".join(lines)


def leakage(vdd_value=1.2):
    import make_badlane

    stop = LEAK_START_NS + LEAK_WINDOW_NS
    macro_pins = " ".join(pin_list())
    vectors = ["v(VDD_ARRAY)", "i(Varray)", "i(Vcolumn)", "i(Vrow)"] + storage_vectors()
    lines = [
        "Badlane standby leakage, clock low",
        "* Generated by benches/make_benches.py; edit the script, not this file.",
        ".include spice/badlane.sp",
        *MACRO_OPTIONS,
        "",
        "* one source for each part of the macro",
        "Varray VDD_ARRAY 0 {vdd}",
        "Vcolumn VDD_COLUMN 0 {vdd}",
        "Vrow VDD_ROW 0 {vdd}",
        "",
        "* held inputs",
        "Vbench vbench 0 {vdd}",
        "Vclk clk_src 0 0",
        "Xbuf_clk CLK clk_src vbench 0 sg13g2_buf_8",
    ]
    for pin in ["RE", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(BITS)]:
        lines.append(f"V{pin.lower()} {pin.lower()}_src 0 0")
        lines.append(f"Xbuf_{pin.lower()} {pin} {pin.lower()}_src vbench 0 sg13g2_buf_2")
    lines += ["", "* output loads"]
    for bit in range(BITS):
        lines.append(f"Xload_q{bit} q{bit}_load Q{bit} vbench 0 sg13g2_buf_1")
        lines.append(f"Xwire_q{bit} Q{bit} 0 cparasitic c={Q_WIRE}")
    lines += ["", "* macro with its supplies apart", make_badlane.netlist("badlane_split", split=True),
              f"Xmacro {macro_pins} VDD_ARRAY VDD_COLUMN VDD_ROW 0 badlane_split", ""]
    lines += initial_state(vdd_value)
    checked = standby_levels()
    saved = vectors + ["v(VDD_COLUMN)"] + [name for name in checked if name not in vectors]
    lines += ["", ".save " + " ".join(saved), ""]

    # check the standby state before the waveforms are written
    control = control_block(stop, vectors, "pattern")
    written = control.index("linearize") + 1
    lines += control[:written] + standby_check(checked) + control[written:]
    lines += [".end", ""]
    return "\n".join(lines)


def standby_levels(words=START_WORDS, q_word=START_Q):
    """Every node that the standby figure assumes, with its level: 1 or 0 for a storage node at the
    supply or VSS, "reset" for an amplifier's node that SAE low holds at the supply, and "tail" for
    its tail, which floats just under the supply."""
    levels = {}
    for row in range(WORDS):
        for bit in range(BITS):
            one = (words[row] >> bit) & 1
            for node, level in (("q", one), ("qb", 1 - one)):
                levels[f"v({make_array.storage_node('xmacro.xarray', f'xr{row}c{bit}', node, ARRAY_FLAT)})"] = level
    for bit in range(BITS):
        amplifier = f"xmacro.xsense{bit}"
        for node in ("drain_bl", "drain_blb", "out_bl", "out_blb"):
            levels[f"v({amplifier}.{node})"] = "reset"
        levels[f"v({amplifier}.tail)"] = "tail"
        one = (q_word >> bit) & 1
        levels[f"v({amplifier}.latch_q)"] = one
        levels[f"v({amplifier}.latch_qb)"] = 1 - one
    return levels


def standby_check(levels):
    """Control lines that stop the run when a node is off its standby level at the start or the end
    of the averaging window: a storage node past 10% of the supply from its rail, an amplifier's
    reset node under 99% of the supply, or its tail more than 0.1 V under it."""
    start = round(LEAK_START_NS / float(STEP.rstrip("p")) * 1e3)
    lines = ["let column = v(vdd_column)[0]", "let array = v(vdd_array)[0]", "let wrong = 0"]
    for index in (str(start), "length(time) - 1"):
        lines.append(f"let at = {index}")
        tests = []
        for name, level in levels.items():
            supply = "array" if "xarray" in name else "column"
            if level == "tail":
                test = f"({name}[at] lt column - 0.1)"
            elif level == "reset":
                test = f"({name}[at] lt 0.99 * column)"
            elif level:
                test = f"({name}[at] lt 0.9 * {supply})"
            else:
                test = f"({name}[at] gt 0.1 * {supply})"
            tests.append(test)
        for first in range(0, len(tests), 4):
            lines.append("let wrong = wrong + " + " + ".join(tests[first:first + 4]))
    lines += ["if wrong > 0",
              "  echo \"$&wrong storage or reset nodes off their standby level, no figure\"",
              "  quit 1",
              "end"]
    return lines


def split_storage():
    levels = {"v(xr0c0.q)": 0, "v(xr0c0.qb)": 1}
    for bit in range(BITS):
        levels[f"v(xsense{bit}.latch_q)"] = 1
        levels[f"v(xsense{bit}.latch_qb)"] = 0
    return levels


def split_clock_pwl():
    fall = SPLIT_WARM_EDGE_NS + SPLIT_WARM_HIGH_NS
    points = [(0, 0), (SPLIT_WARM_EDGE_NS, 1), (fall, 0), (SPLIT_EDGE_NS, 1)]
    text = ["0 0"]
    for (_, before), (time, after) in zip(points, points[1:]):
        text += [f"{time - EDGE_NS / 2:.3f}n {{vdd*{before}}}", f"{time + EDGE_NS / 2:.3f}n {{vdd*{after}}}"]
    return " ".join(text)


def split_read_pwl():
    """RE low through the idle edge, high from the middle of the clock's low half period."""
    rise = (SPLIT_WARM_EDGE_NS + SPLIT_WARM_HIGH_NS + SPLIT_EDGE_NS) / 2
    return f"0 0 {rise - EDGE_NS / 2:.3f}n 0 {rise + EDGE_NS / 2:.3f}n {{vdd}}"


def bitline_split(vdd_value=1.2):
    """One read of row 0 on a reduced macro: column 0 whole, the other columns one cell each."""
    import make_badlane

    stop = SPLIT_EDGE_NS + SPLIT_AFTER_NS
    lines = [
        "Badlane bitline split at sense enable",
        "* Generated by benches/make_benches.py; edit the script, not this file.",
        "* Skip the direct Newton solve of the operating point, which fails at ss and 0 C for",
        "* one mismatch sample in five and leaves every later stage failing too.",
        ".option method=gear reltol=1e-4 noopiter",
        "",
        "Vsupply VDD 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "",
        "* inputs: an idle cycle, then a read of row 0 after the clock's low half period",
        f"Vclk clk_src 0 pwl({split_clock_pwl()})",
        "Xbuf_clk CLK clk_src vbench 0 sg13g2_buf_8",
        f"Vre re_src 0 pwl({split_read_pwl()})",
        "Xbuf_re RE re_src vbench 0 sg13g2_buf_2",
        "Vlow low_src 0 0",
        "Xbuf_we WE low_src vbench 0 sg13g2_buf_2",
    ]
    for bit in range(4):
        lines.append(f"Xbuf_a{bit} A{bit} low_src vbench 0 sg13g2_buf_2")
    lines.append("Xbuf_d0 D0 low_src vbench 0 sg13g2_buf_2")
    lines += [
        "",
        "* latches, control, timer and rows as in the macro",
        "Xlatch_re RE latch_enable re_l re_lb VDD 0 input_latch",
        "Xlatch_we WE latch_enable we_l we_lb VDD 0 input_latch",
    ]
    for bit in range(4):
        lines.append(f"Xlatch_a{bit} A{bit} latch_enable a{bit}_l a{bit}_lb VDD 0 input_latch")
    lines += [
        "Xlatch_d0 D0 latch_enable din0 dinb0 VDD 0 input_latch",
        "Xcontrol CLK re_l we_l pch_b wlen wde rd latch_enable VDD 0 control",
        "Xtimer CLK rd sae VDD 0 sense_timer",
        "Xdecoder a0_l a1_l a2_l a3_l wlen " + " ".join(f"row_b{r}" for r in range(WORDS)) + " VDD 0 row_decoder",
    ]
    # Only row 0's driver is placed. The other rows' drivers would hold their wordlines at VSS and
    # load only the decoder's idle outputs, and they took a fifth of the run's time.
    lines.append("Xwldrv0 row_b0 wl0 VDD 0 wordline_driver")
    lines += ["", "* column 0 whole, with the ring's two cells, unread rows at VSS"]
    for row in range(WORDS):
        wordline = "wl0" if row == 0 else "0"
        lines.append(f"Xr{row}c0 bl0 blb0 {wordline} VDD VDD 0 bitcell")
    lines += ["Xring_top bl0 blb0 0 0 VDD 0 bitcell", "Xring_bottom bl0 blb0 0 0 VDD 0 bitcell",
              "", "* the rest of row 0, and its ring cells on grounded bitlines"]
    for bit in range(1, BITS):
        lines.append(f"Xr0c{bit} bl{bit} blb{bit} wl0 VDD VDD 0 bitcell")
    lines += ["Xring_left 0 0 wl0 0 VDD 0 bitcell", "Xring_right 0 0 wl0 0 VDD 0 bitcell",
              "", "* column circuits"]
    for bit in range(BITS):
        lines.append(f"Xpre{bit} bl{bit} blb{bit} pch_b VDD precharge")
        lines.append(f"Xsense{bit} bl{bit} blb{bit} sae q{bit} VDD 0 sense_amp")
        lines.append(f"Xload_q{bit} q{bit}_load q{bit} vbench 0 sg13g2_buf_1")
        lines.append(f"Xwire_q{bit} q{bit} 0 cparasitic c={Q_WIRE}")
    lines.append("Xwrite0 bl0 blb0 din0 dinb0 wde 0 write_driver")
    # Column 0 takes an odd column's slice wire, the heavier line of a pair, so that the bench
    # reads the slowest column.
    lines += ["", "* wire loads of the drawn array and slices, and the estimated bus routes"]
    for bit in range(BITS):
        odd = bit == 0 or bit % 2 == 1
        lines.append(f"Xcw_bl{bit} bl{bit} 0 cparasitic c={make_badlane.bitline_ff('bl', odd)}")
        lines.append(f"Xcw_blb{bit} blb{bit} 0 cparasitic c={make_badlane.bitline_ff('blb', odd)}")
        lines.append(f"Xcw_pair{bit} bl{bit} blb{bit} cparasitic c={make_badlane.bitline_pair_ff(odd)}")
    lines.append(f"Xcw_wl0 wl0 0 cparasitic c={make_badlane.wordline_ff()}")
    for net in ("pch_b", "wde", "sae"):
        lines.append(f"Xcw_{net} {net} 0 cparasitic c={make_badlane.column_bus_ff(net)}")
    lines.append(f"Xcw_latch_enable latch_enable 0 cparasitic c={make_badlane.latch_bus_ff()}")
    lines += ["", "* storage nodes: the read cell holds 0, the rest of column 0 holds 1"]
    for row in range(WORDS):
        one = 0 if row == 0 else 1
        lines.append(f".ic v(xr{row}c0.q)={{vdd*{one}}} v(xr{row}c0.qb)={{vdd*{1 - one}}}")
    for bit in range(1, BITS):
        one = (START_WORDS[0] >> bit) & 1
        lines.append(f".ic v(xr0c{bit}.q)={{vdd*{one}}} v(xr0c{bit}.qb)={{vdd*{1 - one}}}")
    for name in ("xring_top", "xring_bottom", "xring_left", "xring_right"):
        lines.append(f".ic v({name}.q)=0 v({name}.qb)=0")
    for bit in range(BITS):
        lines.append(f".ic v(xsense{bit}.latch_q)={{vdd}} v(xsense{bit}.latch_qb)=0")
    lines += timer_hint("")
    vectors = ["v(CLK)", "v(sae)", "v(bl0)", "v(blb0)"] + list(split_storage())
    lines += ["", ".save " + " ".join(vectors), ""]
    lines += control_block(stop, vectors, "split")
    lines += [".end", ""]
    return "\n".join(lines)


DECKS = {"checkerboard": checkerboard, "power": power, "leakage": leakage,
         "bitline_split": bitline_split, "write_read": write_read, "model_read": model_read}
DECKS.update({f"extended_{index}": functools.partial(extended, index)
              for index in range(1, EXTENDED_PARTS + 1)})


def main(argv):
    arguments = argv[1:]
    folder = HERE
    if arguments[:1] == ["--folder"]:
        folder = pathlib.Path(arguments[1])
        arguments = arguments[2:]
    unknown = [name for name in arguments if name not in DECKS]
    if unknown:
        print(f"no deck named {' '.join(unknown)}; decks are {' '.join(sorted(DECKS))}", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    for name in arguments or sorted(DECKS):
        target = folder / f"{name}.sp"
        print(f"writing {target}")
        target.write_text(DECKS[name]())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
