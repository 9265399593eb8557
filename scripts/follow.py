#!/usr/bin/env python3
"""Pass on the progress lines of a long run as its logs grow."""

import argparse
import glob
import subprocess
import sys
import time


def new_lines(pattern, prefix, seen):
    """Lines that start with prefix in the logs matching pattern, not printed before."""
    found = []
    for path in sorted(glob.glob(pattern)):
        try:
            with open(path, errors="replace") as log:
                lines = log.read().splitlines()
        except OSError:
            continue
        for line in lines:
            if line.startswith(prefix) and (path, line) not in seen:
                seen.add((path, line))
                found.append(line)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a command and print the progress lines that "
                                                 "its logs gain while it runs.")
    parser.add_argument("--logs", required=True, help="glob of the log files to watch")
    parser.add_argument("--prefix", required=True, help="start of a progress line")
    parser.add_argument("--every", type=float, default=10.0, help="seconds between looks")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- then the command")
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command given")

    # run the command, looking at its logs between waits
    seen = set()
    process = subprocess.Popen(command)
    while True:
        try:
            code = process.wait(timeout=args.every)
        except subprocess.TimeoutExpired:
            code = None
        for line in new_lines(args.logs, args.prefix, seen):
            print(line, flush=True)
        if code is not None:
            return code


if __name__ == "__main__":
    sys.exit(main())
