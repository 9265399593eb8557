#!/usr/bin/env python3
"""Sense amplifier offset terms"""

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sense_offset.sp"
SENSE_AMP = ROOT / "spice" / "sense_amp.sp"
COLUMN_BLOCKS = (ROOT / "spice" / "precharge.sp", ROOT / "spice" / "write_driver.sp")

# process, cap section, temperature and supply, as in the specification's corners
CORNERS = {
    "tt": ("tt", "typ", 27, 1.2),
    "ss": ("ss", "wcs", 0, 1.08),
    "ff": ("ff", "bcs", 85, 1.32),
    "sf": ("sf", "typ", 85, 1.08),
    "fs": ("fs", "typ", 85, 1.08),
}
TERMS = ("threshold", "mobility", "width", "length")
MOS_KINDS = ("lv_nmos", "lv_pmos")
DEVICE_LINE = re.compile(
    r"^(X\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+sg13_(lv_nmos|lv_pmos)\s+w=([\d.]+)u\s+l=([\d.]+)u\s*$")
CAPACITOR_LINE = re.compile(r"^(X\w+)\s+(\w+)\s+(\w+)\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u\s*$")
OFFSET_LINE = re.compile(r"^offset_mv = (\S+)\s*$", re.M)
ERROR_LINE = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|Timestep too small|simulation\(s\) aborted|"
    r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters|^no offset:", re.M)

# The kit's MIM capacitance sigma is 1% over the root of the area in um2 (capacitors_mod_mismatch.lib).
CAPACITOR_MISMATCH = 0.01

# Bisect to 0.2 uV, a hundredth of the row's deck, so that terms of 0.01 mV still resolve. A step
# that leaves the amplifier unresolved closes the bisection on itself, as in the deck.
RESOLUTION = "let resolution = 2e-7"

# Offsets through the wrappers must agree with the kit's own devices within this, in mV.
WRAPPER_TOLERANCE_MV = 0.02

# The wrappers copy the kit's schematic subcircuits (ng=1) with each mismatch term as a parameter.
SHIFTED_MOS = """
.subckt shifted_{kind} d g s b w=1u l=1u dvt=0 dmu=1 dw=0 dl=0
+ ng=1 m=1 trise=0 z1=0.34e-6 z2=0.38e-6 wmin=0.15e-6 rfmode=0 pre_layout=1
.include {models}/sg13g2_moslv_parm.lib
Ndevice d g s b sg13g2_{kind}_psp w='w+dw' l='l+dl' nf=1 mult=1
+ as='max(w,wmin)*z1' ad='max(w,wmin)*z1' ps='2*(max(w,wmin)+z1)' pd='2*(max(w,wmin)+z1)'
+ dta=trise ngcon=2 delvto=dvt factuo=dmu
.ends shifted_{kind}
"""
SHIFTED_CAPACITOR = """
.subckt shifted_cmim plus minus w=7u l=7u scale=1
R1 plus inner r=55m
C1 inner minus cmim_core l='l/1e-6' w='w/1e-6' scale=scale
.ends shifted_cmim
"""


class SimulationFailed(Exception):
    pass


def models_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    folder = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise SystemExit(f"kit models not found: {folder}")
    return folder


def read_mismatch(text):
    """Per-device mismatch constants of the kit, as {(kind, term): value}."""
    names = {"delvto": "threshold", "factuo": "mobility", "dw": "width", "dl": "length"}
    constants = {}
    for line in text.splitlines():
        match = re.match(r"^\.param\s+sg13g2_(lv_nmos|lv_pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)\s*$", line)
        if match:
            constants[(match.group(1), names[match.group(2)])] = float(match.group(3))
    missing = [(kind, term) for kind in MOS_KINDS for term in TERMS if (kind, term) not in constants]
    if missing:
        raise ValueError(f"mismatch constants missing: {missing}")
    return constants


def read_devices(text):
    """MOS devices and MIM capacitors of the sense_amp subcircuit, in netlist order."""
    devices = []
    inside = False
    found = False
    for line in text.splitlines():
        if re.match(r"^\.subckt\s+sense_amp\s", line, re.I):
            inside = True
            found = True
            continue
        if inside and line.lower().startswith(".ends"):
            inside = False
        if not inside or not line.strip() or line.startswith("*"):
            continue

        # read one MOS or one capacitor, and refuse anything else
        mos = DEVICE_LINE.match(line)
        capacitor = CAPACITOR_LINE.match(line)
        if mos:
            name, drain, gate, source, bulk, kind, width, length = mos.groups()
            devices.append({"name": name, "kind": kind, "nodes": (drain, gate, source, bulk),
                            "w": float(width), "l": float(length), "line": line})
        elif capacitor:
            name, plus, minus, width, length = capacitor.groups()
            devices.append({"name": name, "kind": "cmim", "nodes": (plus, minus),
                            "w": float(width), "l": float(length), "line": line})
        else:
            raise ValueError(f"device line not understood: {line}")
    if not found:
        raise ValueError("no sense_amp subcircuit")
    if inside:
        raise ValueError("sense_amp subcircuit has no .ends")
    if not devices:
        raise ValueError("no devices found in the sense_amp subcircuit")
    names = [device["name"] for device in devices]
    if len(set(names)) != len(names):
        raise ValueError("a device name is used twice")
    return devices


def terms_of(device):
    return ("capacitance",) if device["kind"] == "cmim" else TERMS


def term_sigma(device, term, constants):
    """One sigma of a term: V, relative mobility, m, m, or relative capacitance."""
    root_area = math.sqrt(device["w"] * device["l"])
    if term == "capacitance":
        return CAPACITOR_MISMATCH / root_area
    value = constants[(device["kind"], term)]
    if term in ("threshold", "mobility"):
        return value / root_area
    return value


def shifted_line(device, term, amount):
    """The device's line through its wrapper, with one term moved by amount (in term_sigma's units)."""
    if device["kind"] == "cmim":
        plus, minus = device["nodes"]
        scale = 1 + (amount if term == "capacitance" else 0)
        return (f"{device['name']} {plus} {minus} shifted_cmim "
                f"w={device['w']}u l={device['l']}u scale={scale:.10g}")
    drain, gate, source, bulk = device["nodes"]
    shift = {"threshold": f"dvt={amount:.6g}", "mobility": f"dmu={1 + amount:.10g}",
             "width": f"dw={amount:.6g}", "length": f"dl={amount:.6g}"}[term]
    return (f"{device['name']} {drain} {gate} {source} {bulk} shifted_{device['kind']} "
            f"w={device['w']}u l={device['l']}u {shift}")


def replace_line(text, old, new):
    if text.count(old) != 1:
        raise ValueError(f"line not found exactly once: {old}")
    return text.replace(old, new)


def build_deck(corner, amp_text, models, bench_text):
    process, capacitor, temperature, supply = CORNERS[corner]
    bench = bench_text.splitlines(True)
    body = "".join(bench[1:])
    if body.count("let resolution = 2e-5") != 1:
        raise ValueError("bench bisection resolution not found")
    body = body.replace("let resolution = 2e-5", RESOLUTION)
    stdcells = models.parents[2] / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    header = "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerCAP.lib cap_{capacitor}",
        f".temp {temperature}",
        f".param vdd={supply}",
        f'.include "{stdcells}"',
    ])
    wrappers = "".join(SHIFTED_MOS.format(kind=kind, models=models) for kind in MOS_KINDS)
    blocks = "".join(path.read_text() for path in COLUMN_BLOCKS)
    return bench[0] + header + "\n" + wrappers + SHIFTED_CAPACITOR + blocks + amp_text + "\n" + body


def start_up(models):
    """ngspice start-up lines: the kit's compiled models and one thread a run."""
    osdi = sorted((models.parent / "osdi").glob("*.osdi"))
    if not osdi:
        raise SystemExit(f"no compiled models in {models.parent / 'osdi'}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
                      *[f"osdi {path}" for path in osdi]]) + "\n"


def read_offset(log):
    """The one offset a bisection prints, in mV. Any error line or a missing or second value fails."""
    error = ERROR_LINE.search(log)
    if error:
        line = log[error.start():].splitlines()[0].strip()
        raise SimulationFailed(f"ngspice reported: {line}")
    values = OFFSET_LINE.findall(log)
    if len(values) != 1:
        raise SimulationFailed(f"expected one offset_mv line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise SimulationFailed(f"offset_mv is not a number: {values[0]}") from None
    if not math.isfinite(value):
        raise SimulationFailed(f"offset_mv is not finite: {values[0]}")
    return value


def simulate(job):
    """Run one bisection deck in its own folder and return (name, offset in mV, error)."""
    name, deck, folder, init = job
    run_folder = pathlib.Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / ".spiceinit").write_text(init)
    (run_folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_folder / "run.log").write_text(log)
    try:
        if result.returncode != 0:
            raise SimulationFailed(f"ngspice exit code {result.returncode}")
        return name, read_offset(log), None
    except SimulationFailed as error:
        return name, None, f"{error} (see {run_folder / 'run.log'})"


def share(plus_mv, minus_mv, sigmas):
    """Offset move for one sigma of a term, from runs at plus and minus that many sigmas."""
    if sigmas <= 0:
        raise ValueError("sigmas must be positive")
    return (plus_mv - minus_mv) / (2 * sigmas)


def root_sum(values):
    return math.sqrt(sum(value * value for value in values))


def ranked(shifts):
    """(device, term, mV) rows, largest move first, ties in name order."""
    return sorted(shifts, key=lambda row: (-abs(row[2]), row[0], row[1]))


def variance_shares(shifts):
    """Each row's part of the summed variance, as a fraction."""
    total = sum(row[2] ** 2 for row in shifts)
    if total <= 0:
        raise ValueError("no term moves the offset")
    return {(row[0], row[1]): row[2] ** 2 / total for row in shifts}


def jobs_for(corner, devices, constants, sigmas, amp_text, models, bench_text, folder, init):
    """Nominal and wrapped decks, then each term of each device at plus and minus the given sigmas."""
    jobs = [("nominal", build_deck(corner, amp_text, models, bench_text), folder, init)]

    # pass every device through its wrapper, unmoved, to check the wrappers
    wrapped = amp_text
    for device in devices:
        wrapped = replace_line(wrapped, device["line"], shifted_line(device, terms_of(device)[0], 0))
    jobs.append(("wrapped", build_deck(corner, wrapped, models, bench_text), folder, init))

    # move one term of one device
    cases = {}
    for device in devices:
        for term in device["terms"]:
            for sign, tag in ((1, "plus"), (-1, "minus")):
                amount = sign * sigmas * term_sigma(device, term, constants)
                moved = replace_line(amp_text, device["line"], shifted_line(device, term, amount))
                name = f"{device['name']}_{term}_{tag}"
                cases[(device["name"], term, tag)] = name
                jobs.append((name, build_deck(corner, moved, models, bench_text), folder, init))
    return jobs, cases


def run_all(jobs, workers):
    """Run the decks, at most workers at once, and report each one as it ends."""
    results = {}
    failures = []
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        futures = [pool.submit(simulate, job) for job in jobs]
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            name, offset, error = future.result()
            if error:
                failures.append(f"{name}: {error}")
                print(f"  [{done}/{len(jobs)}] {name} failed: {error}", flush=True)
            else:
                results[name] = offset
                print(f"  [{done}/{len(jobs)}] {name} {offset:+.5f} mV", flush=True)
    return results, failures


def sigma_text(device, term, constants):
    value = term_sigma(device, term, constants)
    if term == "threshold":
        return f"{value * 1e3:.2f} mV"
    if term in ("width", "length"):
        return f"{value * 1e9:.0f} nm"
    return f"{value * 100:.3f}%"


def report(corner, devices, shifts, constants, nominal, folder):
    """Print the term table, largest first, and write it as terms.csv."""
    by_name = {device["name"]: device for device in devices}
    fractions = variance_shares(shifts)
    total = root_sum([row[2] for row in shifts])
    table = folder / "terms.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "device", "w_um", "l_um", "term", "term_sigma", "shift_mv", "share"])
        print(f"{'device':8} {'W/L (um)':11} {'term':12} {'sigma':>10} {'shift (mV)':>11} {'share':>7}")
        for name, term, value in ranked(shifts):
            device = by_name[name]
            size = f"{device['w']:g}/{device['l']:g}"
            fraction = fractions[(name, term)]
            print(f"{name:8} {size:11} {term:12} {sigma_text(device, term, constants):>10} "
                  f"{value:+11.4f} {fraction:7.2%}")
            writer.writerow([corner, name, device["w"], device["l"], term,
                             f"{term_sigma(device, term, constants):.6g}", f"{value:.5f}", f"{fraction:.5f}"])
    print(f"nominal_offset_mv = {nominal:.4f}")
    print(f"offset_sigma_estimate_mv = {total:.4f}")
    print(f"table in {table}", flush=True)
    return total


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="corner to run, may be repeated (default tt)")
    parser.add_argument("--sigmas", type=float, default=1.0, help="move of each term, in its sigmas")
    parser.add_argument("-j", type=int, default=3, choices=(1, 2, 3), help="concurrent ngspice runs")
    parser.add_argument("--out", default=str(ROOT / "build" / "offset_terms"))
    parser.add_argument("--amp", default=str(SENSE_AMP))
    parser.add_argument("--device", action="append", help="move only this device, may be repeated")
    parser.add_argument("--term", action="append", choices=(*TERMS, "capacitance"),
                        help="move only this term, may be repeated")
    options = parser.parse_args(arguments)
    if options.sigmas <= 0:
        parser.error("--sigmas must be positive")

    # read the kit's constants, the bench and the devices
    models = models_folder()
    try:
        constants = read_mismatch((models / "sg13g2_moslv_mismatch.lib").read_text())
        amp_text = pathlib.Path(options.amp).read_text()
        bench_text = BENCH.read_text()
        devices = read_devices(amp_text)
    except (OSError, ValueError) as error:
        print(f"cannot read the inputs: {error}", file=sys.stderr)
        return 1

    # pick the devices and terms to move
    chosen = set(options.device or [device["name"] for device in devices])
    unknown = chosen - {device["name"] for device in devices}
    if unknown:
        print(f"no such device: {', '.join(sorted(unknown))}", file=sys.stderr)
        return 1
    for device in devices:
        device["terms"] = [term for term in terms_of(device)
                           if device["name"] in chosen and (not options.term or term in options.term)]
    if not any(device["terms"] for device in devices):
        print("no term left to move", file=sys.stderr)
        return 1

    init = start_up(models)
    status = 0
    for corner in options.corner or ["tt"]:
        folder = pathlib.Path(options.out) / corner
        folder.mkdir(parents=True, exist_ok=True)
        jobs, cases = jobs_for(corner, devices, constants, options.sigmas, amp_text, models,
                               bench_text, folder, init)
        moved = sum(len(device["terms"]) for device in devices)
        print(f"{corner}: {len(devices)} devices, {moved} terms, {len(jobs)} bisections, "
              f"{options.j} at a time, in {folder}", flush=True)

        # run the bisections
        results, failures = run_all(jobs, options.j)
        if failures:
            print(f"{corner}: {len(failures)} of {len(jobs)} runs gave no offset", file=sys.stderr)
            for line in failures[:10]:
                print(f"  {line}", file=sys.stderr)
            status = 1
            continue

        # check the wrappers against the kit's devices
        gap = results["wrapped"] - results["nominal"]
        print(f"{corner}: nominal offset {results['nominal']:+.5f} mV, through the wrappers "
              f"{results['wrapped']:+.5f} mV", flush=True)
        if abs(gap) > WRAPPER_TOLERANCE_MV:
            print(f"{corner}: the wrappers move the offset by {gap:+.4f} mV, more than "
                  f"{WRAPPER_TOLERANCE_MV} mV", file=sys.stderr)
            status = 1
            continue

        # take one sigma of every term
        shifts = [(device["name"], term, share(results[cases[(device["name"], term, "plus")]],
                                               results[cases[(device["name"], term, "minus")]],
                                               options.sigmas))
                  for device in devices for term in device["terms"]]
        try:
            report(corner, devices, shifts, constants, results["nominal"], folder)
        except ValueError as error:
            print(f"{corner}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
