"""Paths bench run as signoff runs it"""

import os
import sys
import tempfile
import unittest

import bench_support

PATHS = os.path.join(bench_support.BENCHES, "paths.py")
NO_RECEIVER = os.path.join(bench_support.ROOT, "tests", "cases", "paths", "no_receiver.spi")
STANDIN = f"{sys.executable} {bench_support.STANDIN_SOVITA}"
PAD = "sg13g2_IOPadTriOut16mA"
MISSING = "sg13g2_IOPadOut4mA"


def figures(stdout, name):
    return [float(line.split("=")[1]) for line in stdout.splitlines() if line.startswith(f"{name} = ")]


class Command(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="paths_bench_")
        self.environment = bench_support.signoff_environment(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_bench(self, ibis, pads, extra=()):
        return bench_support.run_bench(ibis, pads, self.environment, PATHS, list(extra))

    def assert_fails(self, result, words):
        bench_support.assert_bench_fails(self, result, "paths", words, "delay_")

    def test_missing_file(self):
        bench_support.progress("command on a file that does not exist")
        self.assert_fails(self.run_bench(bench_support.case("no_such_file.ibs"), PAD), "does not exist")

    def test_no_model(self):
        bench_support.progress("command on no_model.ibs")
        self.assert_fails(self.run_bench(bench_support.case("no_model.ibs"), PAD), "holds no [Model]")

    def test_garbled_file(self):
        self.assert_fails(self.run_bench(bench_support.case("garbled.ibs"), PAD), "ecdtools cannot read")

    def test_no_pads(self):
        self.assert_fails(self.run_bench(bench_support.SAMPLE, " , "), "--pads names no pad")

    def test_missing_environment(self):
        del self.environment["SIGNOFF_VDD"]
        self.assert_fails(self.run_bench(bench_support.SAMPLE, PAD), "SIGNOFF_VDD is not set")

    def test_netlist_without_receiver(self):
        bench_support.progress("command on a netlist without sg13g2_IOPadIn")
        self.environment["SIGNOFF_NETLIST"] = NO_RECEIVER
        self.assert_fails(self.run_bench(bench_support.SAMPLE, PAD), "no .subckt sg13g2_IOPadIn")

    def test_sovita_fails(self):
        bench_support.progress("sovita spice exiting with status 1")
        result = self.run_bench(bench_support.SAMPLE, PAD, ["--sovita", STANDIN.replace(".py", ".py --fail")])
        self.assert_fails(result, "sovita spice exited with status 1")
        self.assertIn("present = 1", result.stdout.splitlines())

    def test_pad_the_file_lacks(self):
        bench_support.progress(f"command expecting {MISSING} on the sample model")
        result = self.run_bench(bench_support.SAMPLE, MISSING)
        self.assertEqual(result.returncode, 0, msg=result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual([line for line in lines if line.startswith("present = ")], ["present = 0"])
        self.assertIn(f"{MISSING} typ: no [Model] of that name in {bench_support.SAMPLE}", lines)
        self.assertEqual(figures(result.stdout, "delay_pct"), [])
        self.assertTrue(lines[-1].startswith("paths typ: "), msg=lines[-1])
        self.assertIn("CPU seconds", lines[-1])


class WholeRun(unittest.TestCase):
    """Runs four paths of the sample at typ with sovita's own model, about 7 s."""

    def test_sample(self):
        bench_support.progress(f"command on {PAD} of the sample model, with sovita spice")
        with tempfile.TemporaryDirectory(prefix="paths_bench_") as folder:
            environment = bench_support.signoff_environment(folder)
            result = bench_support.run_bench(bench_support.SAMPLE, PAD, environment, PATHS)
            runs = sorted(name for name in os.listdir(environment["SIGNOFF_DIR"]) if name.endswith(".cir"))

        self.assertEqual(result.returncode, 0, msg=result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual([line for line in lines if line.startswith("present = ")], ["present = 1"])
        self.assertEqual(runs, [f"paths_typ_{PAD}_{driver}_{edge}.cir"
                                for driver in ("sovita", "transistor") for edge in ("fall", "rise")])

        # Both edges, then the worst of them
        edges = [line for line in lines if " edge, transistor path " in line]
        self.assertEqual(len(edges), 2, msg=lines)
        for line in edges:
            bench_support.progress(line)
        worst = figures(result.stdout, "delay_pct")
        self.assertEqual(len(worst), 1)
        self.assertEqual(worst, figures(result.stdout, f"delay_{PAD}"))
        self.assertEqual(worst[0], max(figures(result.stdout, f"delay_{PAD}_rise")
                                       + figures(result.stdout, f"delay_{PAD}_fall")))
        self.assertLess(worst[0], 10.0)
        self.assertTrue(lines[-1].startswith("paths typ: "), msg=lines[-1])


if __name__ == "__main__":
    unittest.main()
