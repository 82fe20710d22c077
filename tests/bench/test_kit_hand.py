"""Hand case of the kit bench (DR16): an asymmetric RC driver against its own Liberty case (ngspice, a second)"""

import math
import os
import tempfile
import unittest
from unittest import mock

import bench_support

kit = bench_support.load_bench("kit")
padbench = bench_support.load_shared()

CASE = "rc_driver.lib"
CELL = "kit_rc_driver"
DRIVER = os.path.join(bench_support.KIT_CASES, "rc_driver.sp")

# 50 ohm up and 100 ohm down into 4 pF
RISE_TAU = 50 * 4e-12
FALL_TAU = 100 * 4e-12
SWAPS = {"cell_rise": "cell_fall", "rise_transition": "fall_transition"}


class HandCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="kit_hand_")
        self.environment = {"SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDIO": "3.3",
                            "SIGNOFF_TEMP": "25", "SIGNOFF_DIR": os.path.join(self.folder.name, "run")}
        self.kit = mock.patch.dict(os.environ, {"PDK": "ihp-sg13g2"})
        self.kit.start()

    def tearDown(self):
        self.kit.stop()
        self.folder.cleanup()

    def judge(self, view, subckt=CELL):
        errors, measured, points = kit.model_errors(view, CELL, DRIVER, subckt, self.environment)
        values = kit.all_errors(errors)
        return kit.median(values), max(values), measured, points

    def swapped_view(self):
        # Exchange the rising and falling tables of the case
        with open(bench_support.liberty_case(CASE)) as handle:
            text = handle.read()
        for first, second in SWAPS.items():
            self.assertEqual(text.count(f"{first} (rc_template)"), 1)
            text = (text.replace(f"{first} (rc_template)", "SWAP (rc_template)")
                    .replace(f"{second} (rc_template)", f"{first} (rc_template)")
                    .replace("SWAP (rc_template)", f"{second} (rc_template)"))
        path = os.path.join(self.folder.name, "rc_driver_swapped.lib")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_hand_values(self):
        bench_support.progress("RC driver into 4 pF: 139 ps and 439 ps rising, 277 ps and 879 ps falling")
        median, worst, measured, points = self.judge(bench_support.liberty_case(CASE))
        bench_support.progress(f"median {median:.3f}%, worst {worst:.3f}% over {len(kit.TABLES) * 5} points")
        self.assertLess(median, 2.0)
        self.assertLess(worst, 2.0)

        # The case's tables at 80 ps are tau ln 2 and tau ln 9, and so is the measurement
        expected = {("rise", "delay"): RISE_TAU * math.log(2), ("rise", "transition"): RISE_TAU * math.log(9),
                    ("fall", "delay"): FALL_TAU * math.log(2), ("fall", "transition"): FALL_TAU * math.log(9)}
        for (edge, quantity), seconds in expected.items():
            with self.subTest(edge=edge, quantity=quantity):
                kind = f"cell_{edge}" if quantity == "delay" else f"{edge}_transition"
                self.assertAlmostEqual(points[kind][4.0], seconds * 1e9, delta=1e-5)
                self.assertAlmostEqual(measured[(edge, 4.0)][quantity], seconds * 1e9, delta=0.02 * seconds * 1e9)
        self.assertAlmostEqual(points["cell_rise"][4.0], 0.139, delta=0.0005)
        self.assertAlmostEqual(points["fall_transition"][4.0], 0.879, delta=0.0005)

    def test_swapped_edges(self):
        bench_support.progress("the same driver against the case with its rise and fall tables exchanged")
        median, worst, _, _ = self.judge(self.swapped_view())
        bench_support.progress(f"median {median:.1f}%, worst {worst:.1f}%")
        self.assertGreaterEqual(median, 50.0)

    def test_inverted_sense(self):
        bench_support.progress("a driver whose pad falls when c2p rises")
        with self.assertRaises(padbench.BenchError) as caught:
            self.judge(bench_support.liberty_case(CASE), "kit_rc_driver_inverted")
        bench_support.progress(f"refused: {caught.exception}")
        self.assertIn("does not follow c2p (timing_sense positive_unate)", str(caught.exception))

    def test_too_slow(self):
        # The same driver into three times the loads of the view runs past the end before it
        # crosses its upper slew threshold, and that fails rather than give a figure
        with open(bench_support.liberty_case(CASE)) as handle:
            text = handle.read()
        view = os.path.join(self.folder.name, "rc_driver_fast.lib")
        with open(view, "w") as handle:
            handle.write(text.replace('"1, 2, 4, 7, 10"', '"3, 6, 12, 21, 30"'))
        with self.assertRaisesRegex(padbench.BenchError, "has not crossed its upper slew threshold of 2.970 V by the end of the run at 4.00 ns"):
            kit.model_errors(view, CELL, DRIVER, CELL, self.environment)


if __name__ == "__main__":
    unittest.main()
