"""Generated netlists and decks"""

import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import make_benches  # noqa: E402


class Pattern(unittest.TestCase):
    def test_every_read_moves_every_output(self):
        print("pattern: each checkerboard read changes every Q")
        state = make_benches.START_Q
        reads = 0
        for operation, _, word in make_benches.CHECKERBOARD:
            if operation == "read":
                self.assertEqual(state ^ word, 0xFFFF)
                state = word
                reads += 1
        self.assertEqual(reads, 6)

    def test_rows_read_twice(self):
        print("pattern: rows 0 and 15 are each read twice after their last write")
        for row in (0, 15):
            cycles = [operation for operation, target, _ in make_benches.CHECKERBOARD if target == row]
            last_write = max(index for index, operation in enumerate(cycles) if operation != "read")
            self.assertGreaterEqual(cycles[last_write + 1:].count("read"), 2)

    def test_extended_pattern(self):
        print("pattern: the extended run writes and reads both words on all 16 rows")
        state = make_benches.START_Q
        seen = {}
        for operation, row, word in make_benches.EXTENDED:
            if operation == "read":
                self.assertEqual(state ^ word, 0xFFFF)
                state = word
                seen.setdefault(row, set()).add(word)
        self.assertEqual(sorted(seen), list(range(16)))
        self.assertTrue(all(len(words) == 2 and sum(words) == 0xFFFF for words in seen.values()))

    def test_extended_parts_chain(self):
        print("pattern: the four parts of the extended run make the whole pattern, each from the state the last one leaves")
        parts = [make_benches.extended_part(index) for index in range(1, 5)]
        self.assertEqual([cycle for pattern, _, _ in parts for cycle in pattern], make_benches.EXTENDED)
        self.assertTrue(all(len(pattern) == 16 for pattern, _, _ in parts))
        words, q_word = list(make_benches.START_WORDS), make_benches.START_Q
        for pattern, start_words, start_q in parts:
            self.assertEqual((start_words, start_q), (words, q_word))
            self.assertTrue(any(operation == "read" for operation, _, _ in pattern))
            words, q_word = make_benches.run_pattern(pattern, words, q_word)
        # the run ends with the inverse checkerboard in every row and row 0's word on Q
        self.assertEqual(words, [0xAAAA if row % 2 == 0 else 0x5555 for row in range(16)])
        self.assertEqual(q_word, 0xAAAA)
        with self.assertRaises(ValueError):
            make_benches.extended_part(5)

    def test_run_pattern(self):
        print("pattern: a write changes its row, a read sets Q from the stored word, idle changes nothing")
        words, q_word = make_benches.run_pattern(
            [("write", 2, 0x1234), ("read", 2, 0x1234), ("idle", 0, 0), ("both", 3, 0x00FF)],
            [0] * 16, 0xFFFF)
        self.assertEqual(words[2], 0x1234)
        self.assertEqual(words[3], 0x00FF)
        self.assertEqual(q_word, 0x1234)
        self.assertEqual(sum(words), 0x1234 + 0x00FF)

    def test_extended_deck_starts_from_its_state(self):
        print("deck: part 3 of the extended run starts with the checkerboard stored and Q at 0xAAAA")
        deck = make_benches.extended(3)
        _, words, q_word = make_benches.extended_part(3)
        self.assertEqual(words[0], 0x5555)
        self.assertEqual(q_word, 0xAAAA)
        for line in make_benches.initial_state(1.2, words, q_word):
            self.assertIn(line, deck)
        self.assertNotIn(make_benches.initial_state(1.2)[1], deck)

    def test_write_read_deck(self):
        print("pattern: the short deck writes a row and reads back the same word")
        (first, row, word), (second, read_row, read_word) = make_benches.WRITE_READ
        self.assertEqual((first, second), ("write", "read"))
        self.assertEqual((row, word), (read_row, read_word))
        self.assertEqual(make_benches.START_WORDS[row] ^ word, 0xFFFF)
        self.assertEqual(make_benches.START_Q ^ word, 0xFFFF)
        self.assertIn("td={ripple_delay}", make_benches.write_read())

    def test_reads_return_what_was_written(self):
        print("pattern: each read expects the last word written to its row")
        for pattern in (make_benches.CHECKERBOARD, make_benches.POWER, make_benches.WRITE_READ,
                        make_benches.EXTENDED):
            memory = dict(enumerate(make_benches.START_WORDS))
            for operation, row, word in pattern:
                if operation == "read":
                    self.assertEqual(memory[row], word)
                else:
                    memory[row] = word

    def test_ripple_phases(self):
        print("pattern: the reads meet the ripple at six phases half a nanosecond apart")
        reads = [make_benches.edge_ns(cycle) for cycle, (operation, _, _)
                 in enumerate(make_benches.CHECKERBOARD) if operation == "read"]
        shifts = [edge - make_benches.PERIOD_NS / 2 for edge in reads]
        stop = make_benches.edge_ns(len(make_benches.CHECKERBOARD))
        fields = make_benches.ripple_pwl(shifts, stop).split()
        pairs = [(float(fields[i].rstrip("n")), fields[i + 1]) for i in range(0, len(fields), 2)]
        falls = [(first[0] + second[0]) / 2 for first, second in zip(pairs, pairs[1:])
                 if first[1].startswith("{vdd+") and second[1].startswith("{vdd-")]
        phases = [round(edge - max(fall for fall in falls if fall <= edge + 1e-6), 3)
                  for edge in reads]

        # every read within one period of the last falling edge, so the ripple stays square
        self.assertTrue(all(0 <= phase < make_benches.RIPPLE_PERIOD_NS for phase in phases))
        self.assertEqual(sorted(phases), [0.0, 0.5, 1.0, 1.5, 3.0, 3.5])

        # slowest access of the sweep: the edge on the falling ripple; smallest split: 3.5 ns after it
        self.assertIn(0.0, phases)
        self.assertIn(3.5, phases)


class Progress(unittest.TestCase):
    def test_extended_deck_pauses_every_four_cycles(self):
        print("deck: each part of the extended run pauses at cycles 4, 8 and 12 and resumes after each report")
        for index in (1, 4):
            deck = make_benches.extended(index).splitlines()
            stops = [line for line in deck if line.startswith("stop when time = ")]
            expected = [f"stop when time = {make_benches.edge_ns(cycle):g}n" for cycle in (4, 8, 12)]
            self.assertEqual(stops, expected)
            reports = [number for number, line in enumerate(deck)
                       if line.startswith(f'echo "extended part {index}: ')]
            self.assertEqual(len(reports), 3)
            self.assertTrue(all(deck[number + 1] == "resume" for number in reports))
            self.assertIn("4 of 16 cycles", deck[reports[0]])
            self.assertIn("12 of 16 cycles", deck[reports[-1]])

    def test_paused_transient_reports_and_finishes(self):
        print("ngspice: a transient paused twice prints both reports in order and runs to its end")
        import subprocess
        import tempfile
        control = make_benches.control_block(60, ["v(b)"], "wave",
                                             [(20, "progress: 20 ns"), (40, "progress: 40 ns")])
        deck = ["paused RC", "V1 a 0 pwl(0 0 1n 1)", "R1 a b 10k", "C1 b 0 1p", *control, ".end", ""]
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "run.sp"
            path.write_text("\n".join(deck))
            run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                                 text=True, timeout=120)
            lines = (pathlib.Path(folder) / "wave0").read_text().split("\n")
        reports = [line for line in run.stdout.splitlines() if line.startswith("progress:")]
        self.assertEqual(reports, ["progress: 20 ns", "progress: 40 ns"])
        rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
        # the written waveform reaches the end, and the RC node has settled to 1 - exp(-59/10)
        self.assertAlmostEqual(rows[-1][0], 60e-9, delta=1e-12)
        self.assertAlmostEqual(rows[-1][1], 0.9973, delta=0.002)


if __name__ == "__main__":
    unittest.main(verbosity=2)
