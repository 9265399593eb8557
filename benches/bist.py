#!/usr/bin/env python3
"""March C- self-test bench"""

import dataclasses
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "bist.sv"
MODEL = ROOT / "model" / "badlane.sv"
TESTBENCH = ROOT / "benches" / "bist_tb.sv"
RESET_TESTBENCH = ROOT / "benches" / "bist_reset_tb.sv"
DEFAULT_FOLDER = ROOT / "build" / "work" / "bist" / "run"

# Parameter files of the model and the access each must give, in ns
ACCESSES = (
    (ROOT / "tests" / "cases" / "bist_model.params", 4.5),
    (ROOT / "tests" / "cases" / "bist_model_short.params", 1.0),
)
ACCESS_TOLERANCE_NS = 0.01

# Operations of March C- over 16 words, twice
READS = 160
WRITES = 160

STATEMENT = "words[address] = data;"

RESULT_LINE = re.compile(
    r"^bist_tb: done (\S+) fail (\S+) address (\S+) bit (\S+) cycles (\S+) reads (\S+) "
    r"writes (\S+) order_errors (\S+) held (\S+) access_ns (\S+)\s*$", re.M)
RESET_LINE = re.compile(
    r"^bist_reset_tb: checks (\S+) unknown (\S+) reset_errors (\S+) done (\S+) fail (\S+) "
    r"address (\S+) bit (\S+) cycles (\S+) held (\S+)\s*$", re.M)
ERROR_LINE = re.compile(r"^(ERROR|FATAL|Error|error)\b.*$", re.M)
VIOLATION_LINE = re.compile(r"^model: .*violation.*$", re.M)


@dataclasses.dataclass(frozen=True)
class Fault:
    name: str
    what: str
    statement: str
    address: int
    bit: int


# Each replaces the store statement in a copy of the model. The address and bit are those of
# the first failing read that March C- predicts, which always comes in the solid background.
FAULTS = (
    Fault("stuck_at_0", "word 5 bit 3 stuck at 0, read wrong in r1 of element 2",
          "words[address] = address == 4'd5 ? data & ~16'h0008 : data;", 5, 3),
    Fault("stuck_at_1", "word 10 bit 12 stuck at 1, read wrong in r0 of element 1",
          "words[address] = address == 4'd10 ? data | 16'h1000 : data;", 10, 12),
    Fault("transition_up", "word 7 bit 0 cannot rise, read wrong in r1 of element 2",
          "words[address] = address == 4'd7 && words[7][0] === 1'b0 ? data & ~16'h0001 : data;",
          7, 0),
    Fault("transition_down", "word 12 bit 15 cannot fall, read wrong in r0 of element 3",
          "words[address] = address == 4'd12 && words[12][15] === 1'b1 ? data | 16'h8000 : data;",
          12, 15),
    Fault("inversion_aggressor_below",
          "a rise of word 3 bit 2 inverts word 9 bit 6, read wrong in r0 of element 1",
          "begin if (address == 4'd3 && words[3][2] === 1'b0 && data[2] === 1'b1) "
          "words[9][6] = ~words[9][6]; words[address] = data; end", 9, 6),
    Fault("inversion_aggressor_above",
          "a rise of word 12 bit 8 inverts word 4 bit 11, read wrong in r1 of element 2",
          "begin if (address == 4'd12 && words[12][8] === 1'b0 && data[8] === 1'b1) "
          "words[4][11] = ~words[4][11]; words[address] = data; end", 4, 11),
    Fault("idempotent_aggressor_below",
          "a rise of word 2 bit 5 sets word 13 bit 0, read wrong in r0 of element 1",
          "begin if (address == 4'd2 && words[2][5] === 1'b0 && data[5] === 1'b1) "
          "words[13][0] = 1'b1; words[address] = data; end", 13, 0),
    Fault("idempotent_aggressor_above",
          "a rise of word 14 bit 4 sets word 1 bit 9, read wrong in r0 of element 3",
          "begin if (address == 4'd14 && words[14][4] === 1'b0 && data[4] === 1'b1) "
          "words[1][9] = 1'b1; words[address] = data; end", 1, 9),
)


class BenchError(Exception):
    pass


def plant(model_text, statement):
    """A copy of the model with its store statement replaced."""
    found = model_text.count(STATEMENT)
    if found != 1:
        raise BenchError(f"the model holds '{STATEMENT}' {found} times, not once")
    return model_text.replace(STATEMENT, statement)


def integer(text, name):
    try:
        return int(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text}") from None


def level(text, name):
    """A one-bit output as printed by %b: 0, 1, or x or z for a run that ended wrong."""
    if text not in ("0", "1", "x", "z"):
        raise BenchError(f"{name} is not a bit: {text}")
    return text


def word(text, name):
    """A four-bit output as printed by %0d, which gives x or z when any bit is unknown."""
    if text.lower() in ("x", "z", "X", "Z"):
        return text.lower()
    value = integer(text, name)
    if not 0 <= value <= 15:
        raise BenchError(f"{name} is out of range: {text}")
    return value


def check_log(log):
    error = ERROR_LINE.search(log)
    if error:
        raise BenchError(f"the simulator reported: {error.group(0).strip()}")


def read_run(log):
    """The result of one run of the self-test bench."""
    check_log(log)
    found = RESULT_LINE.findall(log)
    if len(found) != 1:
        raise BenchError(f"expected one result line, found {len(found)}")
    done, fail, address, bit, cycles, reads, writes, order_errors, held, access = found[0]
    try:
        access_ns = float(access)
    except ValueError:
        raise BenchError(f"access_ns is not a number: {access}") from None
    return {
        "done": level(done, "done"), "fail": level(fail, "fail"),
        "address": word(address, "address"), "bit": word(bit, "bit"),
        "cycles": integer(cycles, "cycles"), "reads": integer(reads, "reads"),
        "writes": integer(writes, "writes"), "order_errors": integer(order_errors, "order_errors"),
        "held": integer(held, "held"), "access_ns": access_ns,
        "violations": len(VIOLATION_LINE.findall(log)),
    }


def read_reset(log):
    """The result of the reset test."""
    check_log(log)
    found = RESET_LINE.findall(log)
    if len(found) != 1:
        raise BenchError(f"expected one reset result line, found {len(found)}")
    checks, unknown, reset_errors, done, fail, address, bit, cycles, held = found[0]
    result = {
        "checks": integer(checks, "checks"), "unknown": integer(unknown, "unknown"),
        "reset_errors": integer(reset_errors, "reset_errors"),
        "done": level(done, "done"), "fail": level(fail, "fail"),
        "address": word(address, "address"), "bit": word(bit, "bit"),
        "cycles": integer(cycles, "cycles"), "held": integer(held, "held"),
    }
    if result["checks"] <= 0:
        raise BenchError("the reset test made no check")
    return result


def judge_run(result, fault=None):
    """Why a run ended wrong, as a list of reasons; empty when it passed."""
    reasons = []
    if result["done"] != "1":
        reasons.append(f"done is {result['done']} after {result['cycles']} cycles")
    if fault is None:
        if (result["fail"], result["address"], result["bit"]) != ("0", 0, 0):
            reasons.append(f"fail is {result['fail']} at word {result['address']} bit {result['bit']}")
    elif result["fail"] != "1":
        reasons.append(f"fault not caught, fail is {result['fail']}")
    elif (result["address"], result["bit"]) != (fault.address, fault.bit):
        reasons.append(f"first failure at word {result['address']} bit {result['bit']}, "
                       f"expected word {fault.address} bit {fault.bit}")
    if (result["reads"], result["writes"]) != (READS, WRITES):
        reasons.append(f"{result['reads']} reads and {result['writes']} writes, "
                       f"expected {READS} and {WRITES}")
    if result["order_errors"]:
        reasons.append(f"{result['order_errors']} operations out of the March C- order")
    if result["done"] == "1" and result["held"] != 1:
        reasons.append("the results did not hold after done")
    if result["violations"]:
        reasons.append(f"the model reported {result['violations']} timing violations")
    return reasons


def judge_reset(result):
    reasons = []
    if result["reset_errors"]:
        reasons.append(f"{result['reset_errors']} outputs away from their reset value in reset")
    if result["done"] != "1":
        reasons.append(f"done is {result['done']} after {result['cycles']} cycles")
    if (result["fail"], result["address"], result["bit"]) != ("0", 0, 0):
        reasons.append(f"fail is {result['fail']} at word {result['address']} bit {result['bit']}")
    if result["done"] == "1" and result["held"] != 1:
        reasons.append("the results did not hold after done")
    return reasons


def check_access(result, access_ns):
    """Refuse a run whose reads did not take the access it was meant to have."""
    if abs(result["access_ns"] - access_ns) > ACCESS_TOLERANCE_NS:
        raise BenchError(f"Q moved {result['access_ns']:.3f} ns after the read's edge, "
                         f"not {access_ns} ns")


class Tally:
    """The bench's figures over its runs."""

    def __init__(self):
        self.failures = 0
        self.unknown_outputs = 0
        self.unfinished = 0

    def add_run(self, result, fault=None):
        reasons = judge_run(result, fault)
        self.failures += bool(reasons)
        self.unfinished += result["done"] != "1"
        return reasons

    def add_reset(self, result):
        reasons = judge_reset(result)
        self.failures += bool(reasons)
        self.unfinished += result["done"] != "1"
        self.unknown_outputs += result["unknown"]
        return reasons

    def figures(self):
        return [f"failures = {self.failures}", f"unknown_outputs = {self.unknown_outputs}"]


def compile_bench(sources, output):
    output.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(output), *[str(path) for path in sources]]
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    output.with_suffix(".compile.log").write_text(log)
    if result.returncode != 0 or not output.exists():
        line = log.strip().splitlines()[0] if log.strip() else f"exit code {result.returncode}"
        raise BenchError(f"iverilog failed on {output.name}: {line}")


def simulate(executable, params, log_path):
    result = subprocess.run(["vvp", "-n", str(executable), f"+params={params}"],
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise BenchError(f"vvp exit code {result.returncode} (see {log_path})")
    return log


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)

    # check the tools and the sources
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"bist: {tool} not found", file=sys.stderr)
            return 1
    missing = [str(path) for path in (RTL, MODEL, TESTBENCH, RESET_TESTBENCH)
               + tuple(params for params, _ in ACCESSES) if not path.exists()]
    if missing:
        print(f"bist: missing {', '.join(missing)}", file=sys.stderr)
        return 1

    tally = Tally()
    try:
        # build the fault-free benches and one faulty model per fault
        model_text = MODEL.read_text()
        executables = {}
        compile_bench([RTL, MODEL, TESTBENCH], folder / "fault_free.vvp")
        compile_bench([RTL, MODEL, RESET_TESTBENCH], folder / "reset.vvp")
        for fault in FAULTS:
            copy = folder / "faults" / fault.name / "badlane.sv"
            copy.parent.mkdir(parents=True, exist_ok=True)
            copy.write_text(plant(model_text, fault.statement))
            executables[fault.name] = folder / "faults" / fault.name / "bist_tb.vvp"
            compile_bench([RTL, copy, TESTBENCH], executables[fault.name])
        print(f"bist: compiled the fault-free bench, the reset test and {len(FAULTS)} faulty models "
              f"in {folder}", flush=True)

        for params, access_ns in ACCESSES:
            tag = f"{access_ns:g}ns"

            # run the fault-free bench
            log = simulate(folder / "fault_free.vvp", params, folder / f"fault_free_{tag}.log")
            result = read_run(log)
            check_access(result, access_ns)
            reasons = tally.add_run(result)
            state = "; ".join(reasons) if reasons else "passed"
            print(f"bist: fault-free at {access_ns:g} ns access, done after {result['cycles']} "
                  f"cycles, {state}", flush=True)

            # run each planted fault
            for fault in FAULTS:
                log = simulate(executables[fault.name], params,
                               folder / "faults" / fault.name / f"{tag}.log")
                result = read_run(log)
                check_access(result, access_ns)
                reasons = tally.add_run(result, fault)
                state = "; ".join(reasons) if reasons else "caught"
                print(f"bist: {fault.name} at {access_ns:g} ns access ({fault.what}), "
                      f"first failure at word {result['address']} bit {result['bit']}, {state}",
                      flush=True)

            # run the reset test
            log = simulate(folder / "reset.vvp", params, folder / f"reset_{tag}.log")
            result = read_reset(log)
            reasons = tally.add_reset(result)
            state = "; ".join(reasons) if reasons else "passed"
            print(f"bist: reset test at {access_ns:g} ns access, {result['checks']} checks, "
                  f"{result['unknown']} unknown outputs, {state}", flush=True)
    except (OSError, BenchError) as error:
        print(f"bist: {error}", file=sys.stderr)
        return 1

    for line in tally.figures():
        print(line)

    # A run that reaches its cycle limit is counted, and also fails the bench.
    if tally.unfinished:
        print(f"bist: {tally.unfinished} runs did not reach done within the cycle limit",
              file=sys.stderr)
        return 1
    print(f"bist: cpu time {cpu_seconds():.1f} s")
    return 0


def cpu_seconds():
    """CPU time of this script and the simulators it ran, for CI's table of bench times."""
    used = (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN))
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


if __name__ == "__main__":
    sys.exit(main())
