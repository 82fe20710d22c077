"""Playback bench run as signoff runs it"""

import os
import sys
import tempfile
import unittest

import bench_support

STANDIN = f"{sys.executable} {bench_support.STANDIN_SOVITA}"
PAD = "sg13g2_IOPadTriOut16mA"
MISSING = "sg13g2_IOPadOut4mA"


def figures(stdout, name):
    return [float(line.split("=")[1]) for line in stdout.splitlines() if line.startswith(f"{name} = ")]


class Failures(unittest.TestCase):
    """Every case stops at or before the first ngspice run."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="playback_bench_")
        self.environment = bench_support.signoff_environment(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_bench(self, ibis, pads, sovita=STANDIN):
        return bench_support.run_bench(ibis, pads, self.environment, bench_support.PLAYBACK,
                                       ["--sovita", sovita])

    def assert_fails(self, result, words):
        bench_support.assert_bench_fails(self, result, "playback", words, "_pct")

    def test_missing_file(self):
        bench_support.progress("command on a file that does not exist")
        self.assert_fails(self.run_bench(bench_support.case("no_such_file.ibs"), PAD), "does not exist")

    def test_no_model(self):
        bench_support.progress("command on no_model.ibs")
        self.assert_fails(self.run_bench(bench_support.case("no_model.ibs"), PAD), "holds no [Model]")

    def test_garbled_file(self):
        bench_support.progress("command on garbled.ibs")
        self.assert_fails(self.run_bench(bench_support.case("garbled.ibs"), PAD), "ecdtools cannot read")

    def test_sovita_fails(self):
        bench_support.progress("sovita spice exiting with status 1")
        result = self.run_bench(bench_support.SAMPLE, PAD, STANDIN.replace(".py", ".py --fail"))
        self.assert_fails(result, "sovita spice exited with status 1")
        self.assertIn(f"sovita: stand-in refuses {PAD} typ", result.stderr)
        self.assertIn("present = 1", result.stdout.splitlines())

    def test_missing_environment(self):
        del self.environment["SIGNOFF_NETLIST"]
        self.assert_fails(self.run_bench(bench_support.SAMPLE, PAD), "SIGNOFF_NETLIST is not set")

    def test_wrong_kit(self):
        bench_support.progress("command with PDK=nokit, whose models ngspice cannot load")
        self.environment["PDK"] = "nokit"
        result = self.run_bench(bench_support.SAMPLE, PAD)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ngspice failed", result.stderr)
        self.assertNotIn("_pct", result.stdout)


class WholeRun(unittest.TestCase):
    """Runs 18 transients at typ, about 10 s."""

    def test_missing_pad_and_sample(self):
        bench_support.progress(f"command expecting {MISSING} and {PAD} on the sample model")
        with tempfile.TemporaryDirectory(prefix="playback_bench_") as folder:
            environment = bench_support.signoff_environment(folder)
            result = bench_support.run_bench(bench_support.SAMPLE, f"{MISSING} {PAD}", environment,
                                             bench_support.PLAYBACK, ["--sovita", STANDIN])
            runs = sorted(name for name in os.listdir(environment["SIGNOFF_DIR"]) if name.endswith(".cir"))

        self.assertEqual(result.returncode, 0, msg=result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual([line for line in lines if line.startswith("present = ")],
                         ["present = 0", "present = 1"])
        self.assertIn(f"{MISSING} typ: no [Model] of that name in {bench_support.SAMPLE}", lines)
        self.assertEqual(len(runs), 18)

        # The sample's [Pin] row gives no R_pin, L_pin or C_pin, so no pin is played
        self.assertEqual([line for line in lines if line.startswith("pin_")], [])

        # Eight repairs listed for each export
        repairs = [line for line in lines if "pybis2spice repair" in line]
        self.assertEqual(len(repairs), 16)

        # Every load and edge of both models
        for kind in ("sovita", "pybis"):
            items = [line for line in lines if line.startswith(f"{kind}_pct_{PAD}_")]
            self.assertEqual(len(items), 6, msg=items)
            self.assertEqual(len(figures(result.stdout, f"{kind}_pct")), 1)
            self.assertEqual(figures(result.stdout, f"{kind}_pct"), figures(result.stdout, f"{kind}_pct_{PAD}"))

        # pybis2spice's model of the sample, and the stand-in switch that is far off
        self.assertLess(figures(result.stdout, "pybis_pct")[0], 5.0)
        self.assertGreater(figures(result.stdout, "pybis_pct")[0], 0.0)
        self.assertGreater(figures(result.stdout, "sovita_pct")[0], 5.0)


if __name__ == "__main__":
    unittest.main()
