#!/usr/bin/env python3
"""CPU time of each bench in a sign-off run."""

import pathlib
import re
import sys

PATTERNS = (re.compile(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)"),
            re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)"),
            re.compile(r"^[\w ]+: cpu time ([0-9.]+) s$", re.M))


def run_seconds(log):
    text = log.read_text(errors="replace")
    for pattern in PATTERNS:
        found = pattern.findall(text)
        if found:
            return max(float(value) for value in found)
    return None


def main(argv):
    root = pathlib.Path(argv[1] if len(argv) > 1 else "build/signoff")
    # plain decks leave run.log, command benches command.log with their own CPU line, and a
    # planted fault reruns its row in a copy under faults/NAME/run
    logs = []
    for pattern in ("*/spec/*/*/run.log", "*/spec/*/*/command.log",
                    "*/faults/*/run/spec/*/*/run.log", "*/faults/*/run/spec/*/*/command.log"):
        logs += root.glob(pattern)
    if not logs:
        print(f"no ngspice run logs under {root}")
        return 1
    table = {}
    for log in sorted(logs):
        if log.parts[-5] == "run" and log.parts[-7] == "faults":
            config, bench = log.parts[-8], f"fault {log.parts[-6]}"
        else:
            config, bench = log.parts[-5], log.parts[-3]
        seconds = run_seconds(log)
        entry = table.setdefault((config, bench), [0, 0.0, 0.0, 0])
        entry[0] += 1
        if seconds is None:
            entry[3] += 1
        else:
            entry[1] += seconds
            entry[2] = max(entry[2], seconds)
    print(f"{'configuration':14} {'bench':32} {'runs':>5} {'cpu min':>8} {'longest s':>10} {'untimed':>8}")
    for (config, bench), (runs, total, longest, untimed) in sorted(table.items()):
        print(f"{config:14} {bench:32} {runs:5d} {total / 60:8.1f} {longest:10.1f} {untimed:8d}")

    # add up every timed run
    runs = sum(entry[0] for entry in table.values())
    total = sum(entry[1] for entry in table.values())
    longest = max(entry[2] for entry in table.values())
    untimed = sum(entry[3] for entry in table.values())
    print(f"{'all':14} {'all':32} {runs:5d} {total / 60:8.1f} {longest:10.1f} {untimed:8d}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
