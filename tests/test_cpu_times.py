"""CI's table of bench CPU times"""

import contextlib
import io
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import cpu_times  # noqa: E402


def table(files):
    with tempfile.TemporaryDirectory() as folder:
        for name, text in files.items():
            path = pathlib.Path(folder) / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            code = cpu_times.main(["cpu_times.py", folder])
    rows = {tuple(line.split()[:2]): line.split()[2:] for line in output.getvalue().splitlines()[1:]}
    return code, rows


class CpuTimes(unittest.TestCase):
    def test_deck_and_command_benches(self):
        code, rows = table({
            "badlane/spec/checkerboard/tt/run.log": "Total analysis time (seconds) = 120.0\n",
            "badlane/spec/checkerboard/ss/run.log": "Total analysis time (seconds) = 240.0\n",
            "badlane/spec/model/tt/command.log": "model bench: row path\nmodel bench: cpu time 600.0 s\n",
            "badlane/spec/bist/tt/command.log": "failures = 0\n",
            "badlane/faults/pair_slip/run/spec/sense_offset/tt_sample_1/run.log":
                "Total analysis time (seconds) = 30.0\n",
            "badlane/faults/pair_slip/run/spec/sense_offset/tt_sample_2/run.log":
                "Total analysis time (seconds) = 90.0\n",
        })
        self.assertEqual(code, 0)
        self.assertEqual(rows[("badlane", "checkerboard")], ["2", "6.0", "240.0", "0"])
        self.assertEqual(rows[("badlane", "model")], ["1", "10.0", "600.0", "0"])

        # a command that printed no CPU time is counted as untimed, not as zero
        self.assertEqual(rows[("badlane", "bist")], ["1", "0.0", "0.0", "1"])

        # a planted fault's reruns count apart, under the fault's name
        self.assertEqual(rows[("badlane", "fault")], ["pair_slip", "2", "2.0", "90.0", "0"])

        # the last row adds up every configuration and bench
        self.assertEqual(rows[("all", "all")], ["6", "18.0", "600.0", "1"])

    def test_no_logs_fails(self):
        code, _ = table({"badlane/spec/notes.txt": "nothing\n"})
        self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
