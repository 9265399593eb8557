"""Progress lines passed on from a run's logs"""

import contextlib
import io
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import follow  # noqa: E402


def run(folder, script):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = follow.main(["--logs", f"{folder}/*/run.log", "--prefix", "checkerboard: ",
                            "--every", "0.2", "--", sys.executable, "-c", script])
    return code, output.getvalue().splitlines()


class Follow(unittest.TestCase):
    def test_lines_passed_once_in_order(self):
        print("follow: each progress line of each log once, other lines left out")
        with tempfile.TemporaryDirectory() as folder:
            script = (
                "import pathlib, time\n"
                f"log = pathlib.Path('{folder}/tt/run.log')\n"
                "log.parent.mkdir()\n"
                "log.write_text('Doing analysis\\ncheckerboard: 2 of 10 cycles simulated\\n')\n"
                "time.sleep(0.5)\n"
                "log.write_text(log.read_text() + 'noise\\ncheckerboard: 4 of 10 cycles simulated\\n')\n")
            code, lines = run(folder, script)
        self.assertEqual(code, 0)
        self.assertEqual(lines, ["checkerboard: 2 of 10 cycles simulated",
                                 "checkerboard: 4 of 10 cycles simulated"])

    def test_exit_code_kept(self):
        print("follow: a failing command fails the run")
        with tempfile.TemporaryDirectory() as folder:
            code, lines = run(folder, "raise SystemExit(3)")
        self.assertEqual(code, 3)
        self.assertEqual(lines, [])

    def test_no_command(self):
        print("follow: no command is a usage error")
        with self.assertRaises(SystemExit):
            with contextlib.redirect_stderr(io.StringIO()):
                follow.main(["--logs", "x", "--prefix", "y", "--"])


if __name__ == "__main__":
    unittest.main()
