#!/usr/bin/env python3
"""Badlane model bench"""

import collections
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "spice"))

import butterfly  # noqa: E402
import make_badlane  # noqa: E402
import make_benches as plan  # noqa: E402
import waveforms  # noqa: E402

TERMS = ("threshold", "mobility", "width", "length")
SIGNS = (1, -1)
CELL_DEVICES = ("XM1", "XM2", "XM3", "XM4", "XM5", "XM6")

# One side of each mirrored pair of the amplifier, up to its output inverters, by kind, gate and
# channel nets. The devices after them switch only once the decision is taken, and the tail is
# common to both sides.
AMP_DEVICES = {
    "XMIN1": ("lv_nmos", "bl", ("drain_bl", "tail")),
    "XMN1": ("lv_nmos", "out_blb", ("out_bl", "drain_bl")),
    "XMP1": ("lv_pmos", "out_blb", ("out_bl", "vdd")),
    "XMR1": ("lv_pmos", "sae", ("out_bl", "vdd")),
    "XMR3": ("lv_pmos", "sae", ("drain_bl", "vdd")),
    "XMB1N": ("lv_nmos", "out_bl", ("sense_bl", "vss")),
    "XMB1P": ("lv_pmos", "out_bl", ("sense_bl", "vdd")),
}

# splits at which the amplifier is timed, largest first (mV)
RESOLVE_SPLITS_MV = (200.0, 50.0)

# bisection of the offset: the nominal over the sense_offset bench's range, each moved device
# within a window about the nominal
NOMINAL_RANGE_MV = (-80.1, 79.9)
NOMINAL_RUNS = 15
TERM_WINDOW_MV = 10.0
TERM_RUNS = 11

# the reduced macro's read edge, and the cell whose read current is taken
READ_CELL = "Xr0c0 bl0 blb0 wl0 VDD VDD 0 bitcell"
READ_SOURCE = "Vread bl0 bl0_cell 0"

# write ramps of benches/write_margin.sp (ns)
WRITE_STOP_NS = 410.0
WRITE_BL_START_NS = 2.0
WRITE_BLB_START_NS = 210.0

# standby deck
STANDBY_START_NS = 10.0
STANDBY_STOP_NS = 30.0

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
MOS_MODEL = re.compile(r"^sg13_(lv_nmos|lv_pmos)$", re.I)
MISMATCH_LINE = re.compile(r"^\.param\s+sg13g2_(lv_nmos|lv_pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)")
ERROR_LINE = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|Timestep too small|simulation\(s\) aborted|"
    r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters", re.M)

# one MOS instance, and one logical device made of its parallel fingers (W in um, the sum)
Mos = collections.namedtuple("Mos", "name kind drain gate source width length count")
Device = collections.namedtuple("Device", "kind width length fingers")


class BenchError(Exception):
    pass


def progress(text):
    print(f"model bench: {text}", flush=True)


# Corner and files from signoff

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {' '.join(missing)} not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}") from None
    return {
        "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": vdd,
        "corner": os.environ["SIGNOFF_CORNER"],
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
    }


def spice_number(text):
    """A SPICE value such as 0.4u, 86.5f or 4e-07, in SI units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"unreadable value '{text}'")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def logical_lines(netlist_text):
    """Lines with their + continuations joined and comments dropped."""
    lines = []
    for line in netlist_text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuit_mos(netlist_text, cell):
    """Every sg13_lv MOS instance of one subcircuit, schematic or extracted."""
    devices = []
    inside = False
    for line in logical_lines(netlist_text):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0][0].lower() != "x" or len(words) < 6:
            continue
        model = MOS_MODEL.match(words[5])
        if not model:
            continue
        values = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if equals:
                values[key.lower()] = value
        if "w" not in values or "l" not in values:
            raise BenchError(f"MOS {words[0]} of {cell} has no w or l")
        count = round(spice_number(values.get("m", "1")))
        if count < 1:
            raise BenchError(f"MOS {words[0]} of {cell} has m={values['m']}")
        width, length = (round(spice_number(values[key]) * 1e6, 9) for key in ("w", "l"))
        devices.append(Mos(words[0].upper(), model.group(1).lower(), words[1].lower(), words[2].lower(),
                           words[3].lower(), width, length, count))
    if not devices:
        raise BenchError(f"no MOS device of subcircuit {cell} in the netlist")
    return devices


def subcircuit_devices(netlist_text, cell):
    """Every MOS device of one subcircuit as its own logical device, by instance name."""
    return {mos.name: Device(mos.kind, mos.width * mos.count, mos.length, (mos,))
            for mos in subcircuit_mos(netlist_text, cell)}


def devices_by_nets(netlist_text, cell, signatures):
    """Logical devices found by kind, gate and channel nets, with parallel fingers grouped.

    Drain and source may come in either order, and a finger whose drain and source are one net
    is a shorted dummy and belongs to no device.
    """
    instances = [mos for mos in subcircuit_mos(netlist_text, cell) if mos.drain != mos.source]
    devices = {}
    for name, (kind, gate, channel) in signatures.items():
        fingers = tuple(sorted((mos for mos in instances
                                if mos.kind == kind and mos.gate == gate
                                and sorted((mos.drain, mos.source)) == sorted(channel)),
                               key=lambda mos: mos.name))
        if not fingers:
            raise BenchError(f"{cell} has no {kind} {name} with gate {gate} between {' and '.join(channel)}")
        lengths = {round(mos.length, 6) for mos in fingers}
        if len(lengths) != 1:
            raise BenchError(f"{cell} {name}: fingers of unequal length {sorted(lengths)} um")
        devices[name] = Device(kind, sum(mos.width * mos.count for mos in fingers), fingers[0].length, fingers)
    return devices


def mismatch_constants(pdk_root):
    """The kit's mismatch coefficients: threshold (V um), mobility (um), width and length (m)."""
    path = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise BenchError(f"kit mismatch file not found: {path}")
    constants = {}
    for line in path.read_text().splitlines():
        match = MISMATCH_LINE.match(line.strip())
        if match:
            kind, term, value = match.groups()
            constants[(kind, term)] = float(value)
    needed = [(kind, term) for kind in ("lv_nmos", "lv_pmos") for term in ("delvto", "factuo", "dw", "dl")]
    absent = [f"{kind} {term}" for kind, term in needed if (kind, term) not in constants]
    if absent:
        raise BenchError(f"kit mismatch file has no {', '.join(absent)}")
    return constants


def term_sigma(constants, kind, width_um, length_um, term):
    """One sigma of a term of one device, in the unit that alter takes."""
    root_area = math.sqrt(width_um * length_um)
    if term == "threshold":
        return constants[(kind, "delvto")] / root_area
    if term == "mobility":
        return constants[(kind, "factuo")] / root_area
    if term == "width":
        return constants[(kind, "dw")]
    if term == "length":
        return constants[(kind, "dl")]
    raise BenchError(f"no mismatch term {term}")


def alter_lines(instance, device, term, shift):
    """Move one term of a logical device by shift, every finger together, and set it back.

    Threshold and mobility move each finger by the whole device's shift. A width shift is shared
    among the fingers by their widths, so that the device's W moves by exactly the shift.
    """
    apply, undo = [], []
    for mos in device.fingers:
        target = f"n.{instance}.{mos.name.lower()}.nsg13_{device.kind}"
        if term == "threshold":
            apply.append(f"alter {target} delvto = {shift:.6g}")
            undo.append(f"alter {target} delvto = 0")
        elif term == "mobility":
            apply.append(f"alter {target} factuo = {1 + shift:.8g}")
            undo.append(f"alter {target} factuo = 1")
        elif term == "width":
            apply.append(f"alter {target} w = {(mos.width + shift * 1e6 * mos.width / device.width) * 1e-6:.8g}")
            undo.append(f"alter {target} w = {mos.width * 1e-6:.8g}")
        elif term == "length":
            apply.append(f"alter {target} l = {mos.length * 1e-6 + shift:.8g}")
            undo.append(f"alter {target} l = {mos.length * 1e-6:.8g}")
        else:
            raise BenchError(f"no mismatch term {term}")
    return apply, undo


def perturbations(devices, names, constants, signs=SIGNS):
    """(label, device, term, sign, sigma) for every term of the named devices, nominal first."""
    moves = [("nominal", None, None, 0, 0.0)]
    for name in names:
        if name not in devices:
            raise BenchError(f"device {name} is not in the netlist")
        device = devices[name]
        for term in TERMS:
            sigma = term_sigma(constants, device.kind, device.width, device.length, term)
            for sign in signs:
                moves.append((f"{name.lower()}_{term}_{'up' if sign > 0 else 'down'}", name, term, sign, sigma))
    return moves


def root_sum(shares):
    return math.sqrt(sum(share * share for share in shares))


def central_shares(results, moves):
    """Half the difference of the plus and minus moves of each device and term."""
    shares = {}
    for label, device, term, sign, _ in moves:
        if device is None or sign < 0:
            continue
        down = label[: -len("_up")] + "_down"
        if label not in results or down not in results:
            raise BenchError(f"no result for {label} or {down}")
        shares[(device, term)] = (results[label] - results[down]) / 2
    return shares


# Running ngspice

def run_deck(env, name, body):
    """Write NAME.sp in the run folder with the corner's header and netlist, run it, return the log."""
    folder = env["folder"]
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    title = f"Badlane model bench, {name.replace('_', ' ')}"
    deck.write_text("\n".join([title, f".include {env['header']}", f".include {env['netlist']}", body, ".end", ""]))
    try:
        completed = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    text = log.read_text(errors="replace") if log.exists() else ""
    if completed.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {completed.returncode}")
    error = ERROR_LINE.search(text)
    if error:
        raise BenchError(f"{name}: ngspice reported '{error.group(0).strip()}'")
    return text


def tagged_values(text, tag, count=1):
    """Lines 'TAG LABEL v1 v2 ...' of a log, as LABEL -> list of count numbers."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 + count and words[0] == tag:
            try:
                values[words[1]] = [float(word) for word in words[2:]]
            except ValueError:
                raise BenchError(f"unreadable line: {line.strip()}") from None
    return values


# Cell margins

def cell_circuit():
    return "\n".join([
        "* supplies, wordline and bitlines held",
        "Vdd vdd 0 {vdd}",
        "Vnw vnw 0 {vdd}",
        "Vwl wl 0 {vdd}",
        "Vbl bl 0 {vdd}",
        "Vblb blb 0 {vdd}",
        "xcell bl blb wl vdd vnw 0 bitcell",
        "",
        "* forcing sources, switched between 1 mohm and 1 Tohm",
        "Vforceq forceq 0 0",
        "Rforceq forceq xcell.q 1e12",
        "Vforceqb forceqb 0 0",
        "Rforceqb forceqb xcell.qb 1e12",
        ".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}",
    ])


def read_control(moves, devices):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "op", "let supply = v(vdd)",
             "set supply = $&supply"]
    for index, (label, device, term, sign, sigma) in enumerate(moves):
        apply, undo = ([], [])
        if device is not None:
            apply, undo = alter_lines("xcell", devices[device], term, sign * sigma)
        lines += [f"* {label}"] + apply
        lines += ["alter rforceq resistance = 1e-3", "dc Vforceq 0 $supply 1m",
                  f"wrdata cell_{index}_q.txt v(xcell.q) v(xcell.qb)", "alter rforceq resistance = 1e12",
                  "alter rforceqb resistance = 1e-3", "dc Vforceqb 0 $supply 1m",
                  f"wrdata cell_{index}_qb.txt v(xcell.q) v(xcell.qb)", "alter rforceqb resistance = 1e12",
                  "op", "let current = -i(vbl) * 1e6", "let level = v(xcell.q)",
                  f"echo \"read {label} $&current $&level\""]
        lines += undo + ["destroy all"]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines)


def write_circuit():
    """The write_margin bench's circuit, without its title and control."""
    text = (HERE / "write_margin.sp").read_text()
    lines = text.splitlines()[1:]
    stripped = [line.strip() for line in lines]
    if ".control" not in stripped:
        raise BenchError("benches/write_margin.sp has no control section")
    return "\n".join(lines[:stripped.index(".control")])


def write_control(moves, devices):
    lines = [".control"]
    for label, device, term, sign, sigma in moves:
        apply, undo = ([], [])
        if device is not None:
            apply, undo = alter_lines("xcell", devices[device], term, sign * sigma)
        lines += [f"* {label}"] + apply
        lines += [f"tran 50p {WRITE_STOP_NS:g}n", "let qstart = -1", "let qbstart = -1", "let tflip_bl = -1",
                  "let tflip_blb = -1", "let vflip_bl = -1", "let vflip_blb = -1",
                  f"meas tran qstart find v(xcell.q) at={WRITE_BL_START_NS:g}n",
                  "meas tran tflip_bl when v(xcell.q)=v(xcell.qb) fall=1",
                  f"if tflip_bl > {WRITE_BL_START_NS:g}n", "  meas tran vflip_bl find v(bl) at=tflip_bl", "end",
                  f"meas tran qbstart find v(xcell.qb) at={WRITE_BLB_START_NS:g}n",
                  "meas tran tflip_blb when v(xcell.q)=v(xcell.qb) rise=1",
                  f"if tflip_blb > {WRITE_BLB_START_NS:g}n", "  meas tran vflip_blb find v(blb) at=tflip_blb", "end",
                  "let flip_bl_mv = vflip_bl * 1e3", "let flip_blb_mv = vflip_blb * 1e3",
                  f"echo \"write {label} $&flip_bl_mv $&flip_blb_mv $&qstart $&qbstart\""]
        lines += undo + ["destroy all"]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines)


def smaller_of_two(mean_a, sigma_a, mean_b, sigma_b, difference_sigma):
    """Mean and sigma of the smaller of two normal figures, difference_sigma the sigma of a - b."""
    if sigma_a < 0 or sigma_b < 0 or difference_sigma < 0:
        raise BenchError("a sigma below zero")
    if difference_sigma <= 1e-9 * max(sigma_a, sigma_b, 1e-30):
        return (mean_a, sigma_a) if mean_a <= mean_b else (mean_b, sigma_b)
    alpha = (mean_a - mean_b) / difference_sigma
    below = 0.5 * math.erfc(alpha / math.sqrt(2))
    above = 1 - below
    density = math.exp(-alpha * alpha / 2) / math.sqrt(2 * math.pi)
    mean = mean_a * below + mean_b * above - difference_sigma * density
    square = ((mean_a ** 2 + sigma_a ** 2) * below + (mean_b ** 2 + sigma_b ** 2) * above
              - (mean_a + mean_b) * difference_sigma * density)
    return mean, math.sqrt(max(square - mean * mean, 0.0))


def write_figures(flips, moves, vdd):
    """Both sides' flip voltages and sigmas, the side that the model takes and the smaller flip's sigma."""
    sides = {"bl": {}, "blb": {}}
    for label, *_rest in moves:
        if label not in flips:
            raise BenchError(f"no write result for {label}")
        flip_bl, flip_blb, start_bl, start_blb = flips[label]
        if start_bl < 0.9 * vdd or start_blb < 0.9 * vdd:
            raise BenchError(f"write {label}: a storage node started at {min(start_bl, start_blb):.3f} V")
        if flip_bl <= 0 or flip_blb <= 0:
            raise BenchError(f"write {label}: the cell never flipped on {'BL' if flip_bl <= 0 else 'BLB'}")
        sides["bl"][label], sides["blb"][label] = flip_bl, flip_blb
    shares = {side: central_shares(values, moves) for side, values in sides.items()}
    figures = {}
    for side, values in sides.items():
        figures[f"write_{side}_mv"] = values["nominal"]
        figures[f"write_{side}_sigma_mv"] = root_sum(shares[side].values())
        if figures[f"write_{side}_sigma_mv"] <= 0:
            raise BenchError(f"write on {side.upper()}: no device moved the flip voltage")

    # the model takes the side with the smaller margin in sigma
    side = min(sides, key=lambda side: figures[f"write_{side}_mv"] / figures[f"write_{side}_sigma_mv"])
    figures["write_mv"] = figures[f"write_{side}_mv"]
    figures["write_sigma_mv"] = figures[f"write_{side}_sigma_mv"]
    difference = root_sum(shares["bl"][key] - shares["blb"][key] for key in shares["bl"])
    _, figures["write_min_sigma_mv"] = smaller_of_two(
        figures["write_bl_mv"], figures["write_bl_sigma_mv"], figures["write_blb_mv"], figures["write_blb_sigma_mv"],
        difference)
    return figures, shares


def cell_margins(env, devices, constants):
    moves = perturbations(devices, CELL_DEVICES, constants)
    progress(f"cell margins, {len(moves)} butterflies and read currents")
    text = run_deck(env, "cell_read", cell_circuit() + "\n" + read_control(moves, devices))
    reads = tagged_values(text, "read", 2)
    low, high, current = {}, {}, {}
    folder = env["folder"]
    for index, (label, *_rest) in enumerate(moves):
        try:
            low_lobe, high_lobe = butterfly.lobes(
                butterfly.read_curve(str(folder / f"cell_{index}_q.txt"), "q"),
                butterfly.read_curve(str(folder / f"cell_{index}_qb.txt"), "qb"))
        except butterfly.ButterflyError as error:
            raise BenchError(f"cell butterfly {label}: {error}") from None
        if label not in reads:
            raise BenchError(f"no read current for {label}")
        amps, level = reads[label]
        # q sits at the read bump, so it is held only to the low half of the supply
        if level > 0.5 * env["vdd"] or amps <= 0:
            raise BenchError(f"read {label}: q at {level:.3f} V, current {amps:.3f} uA")
        low[label], high[label], current[label] = low_lobe * 1e3, high_lobe * 1e3, amps

    progress(f"write margin, {len(moves)} pairs of ramps")
    text = run_deck(env, "cell_write", write_circuit() + "\n" + write_control(moves, devices))
    write, write_shares = write_figures(tagged_values(text, "write", 4), moves, env["vdd"])

    shares = {name: central_shares(values, moves)
              for name, values in (("low", low), ("high", high), ("current", current))}
    shares.update({f"write_{side}": values for side, values in write_shares.items()})
    return {
        "snm_low_mv": low["nominal"],
        "snm_high_mv": high["nominal"],
        "snm_low_sigma_mv": root_sum(shares["low"].values()),
        "snm_high_sigma_mv": root_sum(shares["high"].values()),
        **write,
        "cell_read_current_ua": current["nominal"],
        "read_current_sigma_pct": 100 * root_sum(shares["current"].values()) / current["nominal"],
    }, shares


# Amplifier

def amp_circuit():
    """The sense_offset bench's circuit, without its title and control."""
    text = (HERE / "sense_offset.sp").read_text()
    lines = text.splitlines()[1:]
    if ".control" not in [line.strip() for line in lines]:
        raise BenchError("benches/sense_offset.sp has no control section")
    return "\n".join(lines[:[line.strip() for line in lines].index(".control")])


def bisection(label, low_expr, high_expr, runs):
    """A bisection of the input between two levels (V); decision 1 moves the top down."""
    return [
        f"* {label}",
        f"let lo = {low_expr}", f"let hi = {high_expr}", "let runs = 0",
        f"dowhile runs < {runs}",
        "  let input = (lo + hi) / 2",
        "  let bl_drop = 0", "  let blb_drop = 0",
        "  if input > 0", "    let blb_drop = input", "  else", "    let bl_drop = -input", "  end",
        "  alter vbldrop dc = $&bl_drop", "  alter vblbdrop dc = $&blb_drop",
        "  tran 10p 5.2n",
        "  let last = length(time) - 1",
        "  let q_end = v(xsa.latch_q)[last]",
        # a step whose outputs are not apart 1 ns before the end holds the trip point, as in the deck
        "  let apart = abs(v(xsa.out_bl) - v(xsa.out_blb))",
        "  let apart_late = -1",
        "  meas tran apart_late find apart at=4.2n > /dev/null",
        "  if apart_late < half",
        "    let lo = input", "    let hi = input", "    let runs = 999",
        "  else",
        "    if q_end > low and q_end < high", "      let broken = broken + 1", "    end",
        "    if v(q)[last] > half", "      let hi = input", "    else", "      let lo = input", "    end",
        "  end",
        "  destroy $curplot", "  let runs = runs + 1",
        "end",
        "let offset = (lo + hi) / 2 * 1000",
        f"echo \"offset {label} $&offset\"",
    ]


def amp_control(moves, devices):
    lines = [".control", "let low = 0.1 * supply", "let high = 0.9 * supply", "let half = 0.5 * supply",
             "let broken = 0"]

    # time the decision at each split
    for split in RESOLVE_SPLITS_MV:
        lines += [f"alter vbldrop dc = 0", f"alter vblbdrop dc = {split / 1e3:g}", "tran 10p 5.2n",
                  "let resolve = -1", "let sense_to_q = -1",
                  "meas tran resolve trig v(sae) val=$&half rise=1 targ v(xsa.out_bl) val=$&half fall=1",
                  "meas tran sense_to_q trig v(sae) val=$&half rise=1 targ v(q) val=$&half rise=1",
                  "let resolve_ns = resolve * 1e9", "let sense_to_q_ns = sense_to_q * 1e9",
                  f"echo \"timing split{split:g} $&resolve_ns $&sense_to_q_ns\"", "destroy all"]

    # find the nominal offset, then each moved device's
    low_mv, high_mv = NOMINAL_RANGE_MV
    lines += bisection("nominal", f"{low_mv / 1e3:g}", f"{high_mv / 1e3:g}", NOMINAL_RUNS)
    lines += ["let center = offset / 1000"]
    for label, device, term, sign, sigma in moves[1:]:
        apply, undo = alter_lines("xsa", devices[device], term, sign * sigma)
        lines += apply
        lines += bisection(label, f"center - {TERM_WINDOW_MV / 1e3:g}", f"center + {TERM_WINDOW_MV / 1e3:g}",
                           TERM_RUNS)
        lines += undo
    lines += ["echo \"latch broken $&broken\"", "rusage time", ".endc"]
    return "\n".join(lines)


def amplifier(env, netlist_text, constants):
    devices = devices_by_nets(netlist_text, "sense_amp", AMP_DEVICES)
    moves = perturbations(devices, AMP_DEVICES, constants, signs=(1,))
    progress(f"amplifier timing and offset, {len(moves)} bisections")
    text = run_deck(env, "amplifier", amp_circuit() + "\n" + amp_control(moves, devices))
    broken = tagged_values(text, "latch", 1).get("broken")
    if broken is None or broken[0] != 0:
        raise BenchError("amplifier: the latch was left between the rails in a run")
    timing = tagged_values(text, "timing", 2)
    times = []
    for split in RESOLVE_SPLITS_MV:
        key = f"split{split:g}"
        if key not in timing or min(timing[key]) <= 0:
            raise BenchError(f"amplifier: no decision timed at {split:g} mV")
        times.append(timing[key])
    offsets = {label: values[0] for label, values in tagged_values(text, "offset", 1).items()}
    if "nominal" not in offsets:
        raise BenchError("amplifier: no nominal offset")
    shares = {}
    for label, device, term, *_rest in moves[1:]:
        if label not in offsets:
            raise BenchError(f"amplifier: no offset for {label}")
        if abs(offsets[label] - offsets["nominal"]) > TERM_WINDOW_MV * 0.99:
            raise BenchError(f"amplifier: offset for {label} at the edge of its window")
        shares[(device, term)] = offsets[label] - offsets["nominal"]
    (resolve_large, q_large), (resolve_small, _) = times
    # each share stands for a mirrored pair, so the variance counts twice
    return {
        "resolve_ns": resolve_large,
        "resolve_split_mv": RESOLVE_SPLITS_MV[0],
        "resolve_tau_ns": (resolve_small - resolve_large) / math.log(RESOLVE_SPLITS_MV[0] / RESOLVE_SPLITS_MV[1]),
        "output_ns": q_large - resolve_large,
        "offset_mv": offsets["nominal"],
        "offset_sigma_mv": math.sqrt(2) * root_sum(shares.values()),
    }, shares


# Row path, timer and one loaded column

def column_deck():
    """The bitline_split bench's reduced macro with a source in the read cell's bitline."""
    text = (HERE / "bitline_split.sp").read_text()
    lines = text.splitlines()[1:]
    if lines.count(READ_CELL) != 1:
        raise BenchError("benches/bitline_split.sp does not hold the read cell exactly once")
    lines[lines.index(READ_CELL)] = READ_CELL.replace("bl0 ", "bl0_cell ", 1) + "\n" + READ_SOURCE
    saves = [index for index, line in enumerate(lines) if line.startswith(".save")]
    if len(saves) != 1:
        raise BenchError("benches/bitline_split.sp has no single .save line")
    vectors = ["v(CLK)", "v(wl0)", "v(sae)", "v(bl0)", "v(blb0)", "i(vread)"] + list(plan.split_storage())
    body = lines[:saves[0]]
    body += [".save " + " ".join(vectors), ".control", f"tran {plan.STEP} {plan.SPLIT_EDGE_NS + plan.SPLIT_AFTER_NS:g}n",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "linearize",
             "wrdata column0 " + " ".join(vectors), "rusage time", ".endc"]
    return "\n".join(body)


def column_figures(waves, vdd):
    time = waves["time"]
    edges = waveforms.crossings(time, waveforms.vector(waves, "v(clk)"), vdd / 2, rising=True)
    if edges.size != 2:
        raise BenchError(f"column deck: {edges.size} rising clock edges, not 2")
    read = edges[1]
    waveforms.check_storage(waves, vdd, read - waveforms.OPEN_BEFORE_EDGE_NS * 1e-9, plan.split_storage())
    wordline = waveforms.first_crossing(time, waveforms.vector(waves, "v(wl0)"), vdd / 2, True, read, time[-1])
    fire = waveforms.first_crossing(time, waveforms.vector(waves, "v(sae)"), vdd / 2, True, read, time[-1])
    if wordline is None or fire is None:
        raise BenchError("column deck: the wordline or SAE never rose")
    if not fire > wordline:
        raise BenchError("column deck: SAE rose before the wordline")
    split = (waveforms.value_at(time, waveforms.vector(waves, "v(blb0)"), fire)
             - waveforms.value_at(time, waveforms.vector(waves, "v(bl0)"), fire))
    if split <= 0:
        raise BenchError(f"column deck: split of {split * 1e3:.1f} mV at SAE")
    window = (time >= wordline) & (time <= fire)
    current = waveforms.vector(waves, "i(vread)")
    charge = numpy.trapezoid(current[window], time[window])
    if charge <= 0:
        raise BenchError("column deck: the cell drew no read current")
    return {
        "row_ns": (wordline - read) * 1e9,
        "sae_ns": (fire - read) * 1e9,
        "column_split_mv": split * 1e3,
        "read_current_ua": charge / (fire - wordline) * 1e6,
        "bitline_ff": charge / split * 1e15,
    }


def row_and_column(env):
    progress("row path, timer and one loaded column")
    run_deck(env, "column", column_deck())
    try:
        return column_figures(waveforms.read_waves(env["folder"], "column"), env["vdd"])
    except waveforms.MeasurementError as error:
        raise BenchError(f"column deck: {error}") from None


# Standby

def standby_deck():
    lines = [
        ".option method=gear reltol=1e-4 noopiter",
        "* one source for each part",
        "Vcell vcell 0 {vdd}", "Vcellbl cell_bl 0 {vdd}", "Vcolumn vcolumn 0 {vdd}", "Vperiphery vperiphery 0 {vdd}",
        "Vbench vbench 0 {vdd}", "Vlow low_src 0 0",
        "",
        "* one cell, wordline off, bitlines at the precharge level",
        "Xcell cell_bl cell_bl 0 vcell vcell 0 bitcell",
        "",
        "* one column's circuits on their own bitlines",
        "Xpre bl blb pch_b vcolumn precharge",
        "Xwrite bl blb din0 dinb0 wde 0 write_driver",
        "Xsense bl blb sae q0 vcolumn 0 sense_amp",
        "Xload_q q0_load q0 vbench 0 sg13g2_buf_1",
        "",
        "* inputs held low through the bench's buffers",
        "Xbuf_clk CLK low_src vbench 0 sg13g2_buf_8",
    ]
    pins = ["RE", "WE"] + [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(plan.BITS)]
    for pin in pins:
        lines.append(f"Xbuf_{pin.lower()} {pin} low_src vbench 0 sg13g2_buf_2")
    lines += ["", "* latches, control, timer and rows"]
    outputs = {"RE": "re_l re_lb", "WE": "we_l we_lb"}
    outputs.update({f"A{bit}": f"a{bit}_l a{bit}_lb" for bit in range(4)})
    outputs.update({f"D{bit}": f"din{bit} dinb{bit}" for bit in range(plan.BITS)})
    for pin in pins:
        lines.append(f"Xlatch_{pin.lower()} {pin} latch_enable {outputs[pin]} vperiphery 0 input_latch")
    rows = " ".join(f"row_b{row}" for row in range(plan.WORDS))
    lines += ["Xcontrol CLK re_l we_l pch_b wlen wde rd latch_enable vperiphery 0 control",
              "Xtimer CLK rd sae vperiphery 0 sense_timer",
              f"Xdecoder a0_l a1_l a2_l a3_l wlen {rows} vperiphery 0 row_decoder"]
    for row in range(plan.WORDS):
        lines.append(f"Xwldrv{row} row_b{row} wl{row} vperiphery 0 wordline_driver")
        lines.append(f"Xcw_wl{row} wl{row} 0 cparasitic c={make_badlane.wordline_ff()}")
    lines += ["", "* states", ".ic v(xcell.q)=0 v(xcell.qb)={vdd}",
              ".ic v(xsense.latch_q)={vdd} v(xsense.latch_qb)=0"]
    lines += plan.timer_hint("")
    vectors = ["i(vcell)", "i(vcellbl)", "i(vcolumn)", "i(vperiphery)", "v(xcell.q)", "v(xcell.qb)"]
    lines += ["", ".save " + " ".join(vectors), ".control", f"tran 20p {STANDBY_STOP_NS:g}n",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "linearize",
              "wrdata standby0 " + " ".join(vectors), "rusage time", ".endc"]
    return "\n".join(lines)


def standby_figures(waves, vdd):
    time = waves["time"]
    start, stop = STANDBY_START_NS * 1e-9, STANDBY_STOP_NS * 1e-9
    if time[-1] < stop * (1 - 1e-9):
        raise BenchError("standby deck: the waveform ends before its window does")
    waveforms.check_storage(waves, vdd, start, {"v(xcell.q)": 0, "v(xcell.qb)": 1})
    window = (time >= start) & (time <= stop)

    def mean_na(*names):
        total = sum(-waveforms.vector(waves, name) for name in names)
        return numpy.trapezoid(total[window], time[window]) / (time[window][-1] - time[window][0]) * 1e9

    figures = {"cell_leak_na": mean_na("i(vcell)", "i(vcellbl)"), "column_leak_na": mean_na("i(vcolumn)"),
               "periphery_leak_na": mean_na("i(vperiphery)")}
    for name, value in figures.items():
        if not value > 0:
            raise BenchError(f"standby deck: {name} is {value:g}, which is no leakage")
    return figures


def standby(env):
    progress("standby currents")
    run_deck(env, "standby", standby_deck())
    try:
        return standby_figures(waveforms.read_waves(env["folder"], "standby"), env["vdd"])
    except waveforms.MeasurementError as error:
        raise BenchError(f"standby deck: {error}") from None


# Whole macro on transistors

def whole_macro(env):
    progress("whole macro, four cycles on transistors (the longest step)")
    text = (HERE / "model_read.sp").read_text()
    lines = text.splitlines()[1:]
    if lines[-1:] == [""]:
        lines = lines[:-1]
    if lines and lines[-1].strip().lower() == ".end":
        lines = lines[:-1]
    log = run_deck(env, "model_read", "\n".join(lines))
    for line in log.splitlines():
        if line.startswith("model read:"):
            progress(line[len("model read:"):].strip())
    try:
        figures = waveforms.figures("model_read", env["folder"], env["vdd"])
    except waveforms.MeasurementError as error:
        raise BenchError(f"whole macro: {error}") from None
    if figures["bit_errors"] != 0:
        raise BenchError(f"whole macro: {figures['bit_errors']} bit errors")
    return figures


# The model in Icarus

PARAMETER_ORDER = (
    "row_ns", "sae_ns", "read_current_ua", "read_current_sigma_pct", "bitline_ff", "resolve_ns",
    "resolve_split_mv", "resolve_tau_ns", "output_ns", "snm_low_mv", "snm_low_sigma_mv", "snm_high_mv",
    "snm_high_sigma_mv", "write_mv", "write_sigma_mv", "offset_sigma_mv", "cell_leak_na", "column_leak_na",
    "periphery_leak_na",
)


def parameter_text(corner, vdd, values):
    lines = ["# Badlane model parameters, written by benches/model.py from the block decks of this run",
             f"corner {corner}", f"vdd_v {vdd:g}"]
    missing = [name for name in PARAMETER_ORDER if name not in values]
    if missing:
        raise BenchError(f"no value for {' '.join(missing)}")
    lines += [f"{name} {values[name]:.6g}" for name in PARAMETER_ORDER]
    return "\n".join(lines) + "\n"


def model_figures(text):
    """The model's own report ('model: name = value') and the testbench's figures."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(model:\s*)?(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            figures[match.group(2)] = float(match.group(3))
        except ValueError:
            raise BenchError(f"model: unreadable figure in '{line.strip()}'") from None
    for name in ("simulated_access_ns", "read_errors", "access_ns", "read_margin_sigma", "write_margin_sigma",
                 "sense_margin_sigma", "yield_pct", "leakage_na_per_bit", "split_mv", "cell_failure",
                 "column_failure", "resolve_ns"):
        if name not in figures:
            raise BenchError(f"model: no figure {name}")
    if figures["read_errors"] != 0:
        raise BenchError(f"model: {figures['read_errors']:g} read errors in its own testbench")
    return figures


def failing_ppm(cell_failure, column_failure):
    """Macros in a million with a failing cell or column, which the yield in percent rounds away."""
    if not (0 <= cell_failure < 1 and 0 <= column_failure < 1):
        raise BenchError(f"failure rates {cell_failure:g} and {column_failure:g} are not probabilities")
    good = plan.WORDS * plan.BITS * math.log1p(-cell_failure) + plan.BITS * math.log1p(-column_failure)
    return -math.expm1(good) * 1e6


def run_model(env, values):
    progress("the model in Icarus, a write and a read")
    folder = env["folder"]
    (folder / "model.params").write_text(parameter_text(env["corner"], env["vdd"], values))
    compiled = folder / "model_tb.vvp"
    commands = [["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "model" / "badlane.sv"),
                 str(ROOT / "model" / "model_tb.sv")],
                ["vvp", "-n", str(compiled), f"+params={folder / 'model.params'}"]]
    output = ""
    for command in commands:
        try:
            completed = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True)
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not on PATH") from None
        output += completed.stdout
        if completed.returncode != 0:
            (folder / "model.log").write_text(output)
            raise BenchError(f"{command[0]} exited with {completed.returncode}")
    (folder / "model.log").write_text(output)
    return model_figures(output)


def block_parameters(env):
    """Every parameter of the model, from the block decks at the corner that signoff gives."""
    netlist_text = env["netlist"].read_text()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    constants = mismatch_constants(pdk_root)

    values = {}
    values.update(row_and_column(env))
    cell, _ = cell_margins(env, subcircuit_devices(netlist_text, "bitcell"), constants)
    values.update(cell)
    amp, _ = amplifier(env, netlist_text, constants)
    values.update(amp)
    values.update(standby(env))
    return values


def block_figures(values, model):
    names = ("row_ns", "sae_ns", "output_ns", "column_split_mv", "read_current_ua", "bitline_ff", "snm_low_mv",
             "snm_high_mv", "snm_low_sigma_mv", "snm_high_sigma_mv", "write_mv", "write_sigma_mv", "write_bl_mv",
             "write_bl_sigma_mv", "write_blb_mv", "write_blb_sigma_mv", "write_min_sigma_mv",
             "read_current_sigma_pct", "offset_sigma_mv")
    figures = {name: values[name] for name in names}
    figures.update({
        "resolve_ns": model["resolve_ns"],
        "split_mv": model["split_mv"],
        "read_margin_sigma": model["read_margin_sigma"],
        "write_margin_sigma": model["write_margin_sigma"],
        "sense_margin_sigma": model["sense_margin_sigma"],
        "yield_pct": model["yield_pct"],
        "failing_ppm": failing_ppm(model["cell_failure"], model["column_failure"]),
        "leakage_na_per_bit": model["leakage_na_per_bit"],
    })
    return figures


def main(argv):
    # --margins leaves out the whole-macro read, for the short model_margins bench
    if argv[1:] not in ([], ["--margins"]):
        print("usage: model.py [--margins]", file=sys.stderr)
        return 2
    margins_only = argv[1:] == ["--margins"]
    try:
        env = environment()
        values = block_parameters(env)
        model = run_model(env, values)
        macro = None if margins_only else whole_macro(env)
    except (BenchError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    figures = {}
    if macro is not None:
        figures.update({
            "access_ns": model["simulated_access_ns"],
            "transistor_access_ns": macro["access_ns"],
            "access_error_pct": 100 * abs(model["simulated_access_ns"] - macro["access_ns"]) / macro["access_ns"],
            "stage_sum_ns": model["access_ns"],
            "transistor_split_mv": macro["split_mv"],
        })
    figures.update(block_figures(values, model))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN))
    progress(f"cpu time {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
