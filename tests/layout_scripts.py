"""Running the layout scripts from the tests"""

import os
import subprocess
import sys


def say(text):
    print(f"  {text}", file=sys.stderr, flush=True)


def layout_python():
    python = os.environ.get("PYTHON_EXE", "")
    if not python or not os.path.isfile(python):
        raise RuntimeError("PYTHON_EXE must name the Python that has the klayout module")
    return python


def draw(script, output):
    """Run a layout script into output with the Python that has the klayout module."""
    return subprocess.run([layout_python(), script, "--output", output],
                          capture_output=True, text=True, timeout=120)
