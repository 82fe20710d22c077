"""Path delay, error and worst edge of the paths bench (no ngspice)"""

import os
import tempfile
import unittest

import bench_support

paths = bench_support.load_bench("paths")
padbench = bench_support.load_shared()

VDD = 1.2
TIMES = [0.0, 1.0e-9, 1.1e-9, 2.0e-9, 3.0e-9, 4.0e-9, 5.0e-9]
C2P_RISE = [0.0, 0.0, 1.2, 1.2, 1.2, 1.2, 1.2]
C2P_FALL = [1.2, 1.2, 0.0, 0.0, 0.0, 0.0, 0.0]


class Delay(unittest.TestCase):
    def test_rising(self):
        # p2c passes 0.6 V halfway between 2 and 3 ns, c2p at 1.05 ns
        bench_support.progress("rising path from c2p at 1.05 ns to p2c at 2.5 ns")
        p2c = [0.0, 0.0, 0.0, 0.0, 1.2, 1.2, 1.2]
        path = paths.path_delay(TIMES, C2P_RISE, p2c, VDD, "rise")
        self.assertAlmostEqual(path["delay"], 1.45e-9, delta=1e-15)
        self.assertEqual(path["crossings"], 1)

    def test_falling(self):
        p2c = [1.2, 1.2, 1.2, 1.2, 1.2, 0.9, 0.0]
        path = paths.path_delay(TIMES, C2P_FALL, p2c, VDD, "fall")
        self.assertAlmostEqual(path["delay"], 4.0e-9 + 1.0e-9 / 3 - 1.05e-9, delta=1e-15)

    def test_reaching_the_level_at_the_last_point(self):
        bench_support.progress("p2c reaching VDD/2 at the last point, then 1 uV short of it")
        p2c = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.6]
        path = paths.path_delay(TIMES, C2P_RISE, p2c, VDD, "rise")
        self.assertAlmostEqual(path["delay"], 5.0e-9 - 1.05e-9, delta=1e-15)

        p2c[-1] = 0.6 - 1e-6
        with self.assertRaisesRegex(padbench.BenchError, "p2c never crosses VDD/2 \\(0.6 V\\) rising"):
            paths.path_delay(TIMES, C2P_RISE, p2c, VDD, "rise")

    def test_never_crosses(self):
        bench_support.progress("p2c that stays low, rises the wrong way, or crosses before c2p")
        cases = {
            "stays low": ([0.0] * 7, "rise"),
            "rises on a falling edge": ([0.0, 0.0, 0.0, 1.2, 1.2, 1.2, 1.2], "fall"),
            "crosses before c2p": ([0.0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2], "rise"),
        }
        for name, (p2c, edge) in cases.items():
            with self.subTest(case=name):
                c2p = C2P_RISE if edge == "rise" else C2P_FALL
                with self.assertRaisesRegex(padbench.BenchError, "p2c never crosses VDD/2"):
                    paths.path_delay(TIMES, c2p, p2c, VDD, edge)

    def test_glitch_takes_the_last_crossing(self):
        bench_support.progress("p2c crossing, falling back and crossing again")
        p2c = [0.0, 0.0, 0.0, 1.2, 0.0, 1.2, 1.2]
        path = paths.path_delay(TIMES, C2P_RISE, p2c, VDD, "rise")
        self.assertEqual(path["crossings"], 2)
        self.assertAlmostEqual(path["delay"], 3.5e-9 - 1.05e-9, delta=1e-15)

    def test_settles_back(self):
        p2c = [0.0, 0.0, 0.0, 1.2, 1.2, 1.2, 0.3]
        with self.assertRaisesRegex(padbench.BenchError, "ends at 0.3000 V, back on the other side"):
            paths.path_delay(TIMES, C2P_RISE, p2c, VDD, "rise")

    def test_stimulus_not_crossing_once(self):
        p2c = [0.0, 0.0, 0.0, 1.2, 1.2, 1.2, 1.2]
        for c2p, count in (([0.0] * 7, 0), ([0.0, 1.2, 0.0, 1.2, 1.2, 1.2, 1.2], 2)):
            with self.subTest(count=count):
                with self.assertRaisesRegex(padbench.BenchError, f"c2p crosses VDD/2 .* {count} times"):
                    paths.path_delay(TIMES, c2p, p2c, VDD, "rise")


class Error(unittest.TestCase):
    def test_sign(self):
        self.assertAlmostEqual(paths.delay_error_pct(2.2e-9, 2.0e-9), 10.0, delta=1e-9)
        self.assertAlmostEqual(paths.delay_error_pct(1.8e-9, 2.0e-9), -10.0, delta=1e-9)

    def test_worst_edge_both_orders(self):
        bench_support.progress("worst edge first and then last, faster and slower paths")
        cases = [
            ({"rise": 3.0, "fall": 1.0}, "rise"),
            ({"rise": 1.0, "fall": 3.0}, "fall"),
            ({"rise": -3.0, "fall": 1.0}, "rise"),
            ({"rise": 1.0, "fall": -3.0}, "fall"),
            ({"rise": -1.0, "fall": 3.0}, "fall"),
            ({"rise": 3.0, "fall": -1.0}, "rise"),
            ({"rise": -2.0, "fall": -2.5}, "fall"),
        ]
        for errors, worst in cases:
            with self.subTest(errors=errors):
                self.assertEqual(paths.worst_edge(errors), worst)

    def test_no_edge(self):
        with self.assertRaisesRegex(padbench.BenchError, "no edge"):
            paths.worst_edge({})


class Reading(unittest.TestCase):
    def write(self, folder, text):
        path = os.path.join(folder, "out.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_good_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, " time v(c2p) v(p2c)\n 0 0 0\n 1e-09 0.6 0.1\n 2.1e-08 1.2 1.2\n")
            times, c2p, p2c = paths.read_path(path, 21e-9)
        self.assertEqual(times, [0.0, 1e-9, 21e-9])
        self.assertEqual(c2p, [0.0, 0.6, 1.2])
        self.assertEqual(p2c, [0.0, 0.1, 1.2])

    def test_bad_files(self):
        bench_support.progress("garbled, short and missing data files")
        cases = {
            "not numbers": " time v(c2p) v(p2c)\n 0 0 0\n 1e-09 0.6 0.1x\n 2.1e-08 1.2 1.2\n",
            "bad line": " time v(c2p) v(p2c)\n 0 0 0\n 1e-09 0.6\n 2.1e-08 1.2 1.2\n",
            "vector names": " time v(c2p) v(pad)\n 0 0 0\n 2.1e-08 1.2 1.2\n",
            "before 2.1e-08 s": " time v(c2p) v(p2c)\n 0 0 0\n 1e-08 1.2 1.2\n",
            "back in time": " time v(c2p) v(p2c)\n 0 0 0\n 2e-09 1 1\n 1e-09 1 1\n 2.1e-08 1 1\n",
            "not at 0": " time v(c2p) v(p2c)\n 1e-12 0 0\n 2.1e-08 1 1\n",
            "holds 1 points": " time v(c2p) v(p2c)\n 0 0 0\n",
            "bad line: 1e-09 nan": " time v(c2p) v(p2c)\n 0 0 0\n 1e-09 nan 0\n 2.1e-08 1 1\n",
        }
        with tempfile.TemporaryDirectory() as folder:
            for words, text in cases.items():
                with self.subTest(case=words):
                    with self.assertRaisesRegex(padbench.BenchError, words.replace("(", "\\(").replace(")", "\\)")):
                        paths.read_path(self.write(folder, text), 21e-9)
            with self.assertRaisesRegex(padbench.BenchError, "wrote no data file"):
                paths.read_path(os.path.join(folder, "none.txt"), 21e-9)


if __name__ == "__main__":
    unittest.main()
