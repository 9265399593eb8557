"""A bench deck run in ngspice on stand-in cells of known values"""

import os
import re
import shutil
import subprocess
import tempfile


def run_deck(deck, netlist, parameters):
    """Run deck with .param lines for parameters and the stand-in netlist included (none if
    netlist is None), and return (return code, printed figures, output)."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the path")
    with open(deck) as handle:
        title, body = handle.read().split("\n", 1)
    lines = [title, ".param vdd=1.2"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    if netlist:
        lines.append(f'.include "{netlist}"')
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "bench.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n" + body)
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                                cwd=folder, timeout=60)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)}
    return result.returncode, figures, output
