"""Kit bench run as signoff runs it"""

import os
import tempfile
import unittest

import bench_support

PAD = "sg13g2_IOPadTriOut16mA"
MISSING = "sg13g2_IOPadOut4mA"
LIMIT = 25.0


def figures(stdout, name):
    return [float(line.split("=")[1]) for line in stdout.splitlines() if line.startswith(f"{name} = ")]


def decks(environment):
    folder = environment["SIGNOFF_DIR"]
    return sorted(name for name in os.listdir(folder) if name.endswith(".cir")) if os.path.isdir(folder) else []


class Failures(unittest.TestCase):
    """Every case stops before the first ngspice run."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="kit_bench_")
        self.environment = bench_support.signoff_environment(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_bench(self, ibis, pads, extra=()):
        return bench_support.run_bench(ibis, pads, self.environment, bench_support.KIT, list(extra))

    def assert_fails(self, result, words):
        bench_support.assert_bench_fails(self, result, "kit", words, "median")
        bench_support.progress(f"refused: {result.stderr.strip()}")
        self.assertEqual(decks(self.environment), [])

    def test_missing_view(self):
        bench_support.progress("command with a PDK_ROOT that holds no Liberty view")
        self.environment["PDK_ROOT"] = self.folder.name
        view = os.path.join(self.folder.name, "ihp-sg13g2", "libs.ref", "sg13g2_io", "lib",
                            "sg13g2_io_typ_1p2V_3p3V_25C.lib")
        self.assert_fails(self.run_bench(bench_support.SAMPLE, PAD), f"Liberty view {view} does not exist")

    def test_named_view_missing(self):
        view = os.path.join(self.folder.name, "none.lib")
        self.assert_fails(self.run_bench(bench_support.SAMPLE, PAD, ["--liberty", view]),
                          f"Liberty view {view} does not exist")

    def test_view_without_pad(self):
        view = bench_support.liberty_case("rc_driver.lib")
        self.assert_fails(self.run_bench(bench_support.SAMPLE, PAD, ["--liberty", view]),
                          f"rc_driver.lib has no cell {PAD}")

    def test_view_of_other_corner(self):
        bench_support.progress("command at min against the typ view")
        self.environment = bench_support.signoff_environment(self.folder.name, "min")
        view = bench_support.liberty_case("rc_driver.lib")
        self.assert_fails(self.run_bench(bench_support.SAMPLE, PAD, ["--liberty", view]),
                          "rc_driver.lib is characterized at VDD 1.2 V, and the min corner runs at 1.08 V")

    def test_no_model(self):
        self.assert_fails(self.run_bench(bench_support.case("no_model.ibs"), PAD), "holds no [Model]")

    def test_missing_file(self):
        self.assert_fails(self.run_bench(bench_support.case("no_such_file.ibs"), PAD), "does not exist")

    def test_missing_pad(self):
        bench_support.progress(f"command expecting {MISSING} alone on the sample model")
        result = self.run_bench(bench_support.SAMPLE, MISSING)
        self.assertEqual(result.returncode, 0, msg=result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual([line for line in lines if line.startswith("present = ")], ["present = 0"])
        self.assertIn(f"{MISSING} typ: no [Model] of that name in {bench_support.SAMPLE}", lines)
        self.assertEqual(figures(result.stdout, "median_pct"), [])
        self.assertEqual(decks(self.environment), [])


class WholeRun(unittest.TestCase):
    """Sovita's model and the transistor pad of the sample into six loads, both edges, at typ: about 15 s."""

    def test_sample(self):
        bench_support.progress(f"command expecting {MISSING} and {PAD} on the sample model, typ")
        with tempfile.TemporaryDirectory(prefix="kit_bench_") as folder:
            environment = bench_support.signoff_environment(folder)
            result = bench_support.run_bench(bench_support.SAMPLE, f"{MISSING} {PAD}", environment,
                                             bench_support.KIT)
            runs = decks(environment)

        self.assertEqual(result.returncode, 0, msg=result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual([line for line in lines if line.startswith("present = ")],
                         ["present = 0", "present = 1"])

        # Two model runs of six copies and twelve transistor runs
        self.assertEqual(len(runs), 14, msg=runs)
        rows = [line for line in lines if line.startswith("  ") and line.split()[0] in
                ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
        self.assertEqual(len(rows), 24)
        for line in lines:
            if f"{PAD} typ: " in line and ("median" in line or "over 24 points" in line):
                bench_support.progress(line)

        median = figures(result.stdout, "median_pct")
        self.assertEqual(len(median), 1)
        self.assertEqual(median, figures(result.stdout, f"median_{PAD}"))
        transistor = figures(result.stdout, f"transistor_median_{PAD}")
        self.assertEqual(len(transistor), 1)
        bench_support.progress(f"median_pct = {median[0]}, transistor pad {transistor[0]}")
        self.assertLess(median[0], LIMIT)
        self.assertGreater(median[0], 0.0)
        self.assertTrue(any(line.startswith("kit typ: ") and "CPU seconds" in line for line in lines))


if __name__ == "__main__":
    unittest.main()
