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


if __name__ == "__main__":
    unittest.main(verbosity=2)
