"""Tables bench against ngspice (runs ngspice, a few seconds)"""

import os
import re
import subprocess
import tempfile
import unittest

import bench_support

tables = bench_support.load_bench()

PAD = "sg13g2_IOPadOut16mA"
REFERENCE = "sg13g2_IOPadTriOut16mA"

# Pad voltages of the check, each with the state that carries current there
POINTS = {"low_at_1v0": ("LOW", 1.0), "high_at_1v0": ("HIGH", 1.0),
          "z_at_4v2": ("Z", 4.2), "z_at_minus_1v0": ("Z", -1.0)}

OP_DECK = """op check of the tables bench sweep
.include "{header}"
.include "{netlist}"

* substrate net of the kit's resistors
.global sub!
Vsub sub! 0 0

* supplies at typ
Vvdd vdd 0 1.2
Viovdd iovdd 0 3.3

* pads, each on its own source; the driver-off pad is the three-state one with its enable low
Vpad1 pad1 0 1.0
Vpad2 pad2 0 1.0
Vpad3 pad3 0 4.2
Vpad4 pad4 0 -1.0
X1 0 vdd 0 iovdd 0 pad1 {pad}
X2 0 vdd 0 iovdd vdd pad2 {pad}
X3 0 vdd 0 iovdd 0 0 pad3 {reference}
X4 0 vdd 0 iovdd 0 0 pad4 {reference}

.control
set num_threads=1
op
let low_at_1v0 = -i(Vpad1)
let high_at_1v0 = -i(Vpad2)
let z_at_4v2 = -i(Vpad3)
let z_at_minus_1v0 = -i(Vpad4)
print low_at_1v0 high_at_1v0 z_at_4v2 z_at_minus_1v0
.endc
.end
"""


class AgainstNgspice(unittest.TestCase):
    """Both tests run ngspice."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="tables_bench_")
        self.environment = bench_support.signoff_environment(self.folder.name, "typ")

    def tearDown(self):
        self.folder.cleanup()

    def run_op_deck(self):
        folder = os.path.join(self.folder.name, "op")
        os.makedirs(folder)
        with open(os.path.join(folder, "check.cir"), "w") as handle:
            handle.write(OP_DECK.format(header=self.environment["SIGNOFF_HEADER"],
                                        netlist=self.environment["SIGNOFF_NETLIST"],
                                        pad=PAD, reference=REFERENCE))
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            with open("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit") as kit:
                handle.write(kit.read())
        result = subprocess.run(["ngspice", "-b", "check.cir"], cwd=folder, env=self.environment,
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, msg=result.stdout + result.stderr)
        values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
        return {name: float(values[name]) for name in POINTS}

    def test_sweep_against_op(self):
        """Runs ngspice twice: the bench on zero_tables.ibs, then an op deck."""
        bench_support.progress(f"bench command on zero_tables.ibs, {PAD} at typ")
        result = bench_support.run_bench(bench_support.case("zero_tables.ibs"), PAD, self.environment)
        self.assertEqual(result.returncode, 0, msg=result.stderr)
        lines = result.stdout.splitlines()
        self.assertIn("present = 1", lines)
        ratios = [float(line.split("=")[1]) for line in lines if line.startswith("current_ratio =")]
        self.assertEqual(len(ratios), 1)
        self.assertAlmostEqual(ratios[0], 20.0, delta=1e-5)

        data = os.path.join(self.environment["SIGNOFF_DIR"], f"tables_typ_{PAD}.txt")
        sweep = tables.read_sweep(data)

        bench_support.progress(f"op deck of {PAD} and, driver off, {REFERENCE}")
        expected = self.run_op_deck()
        for name, (state, voltage) in POINTS.items():
            swept = sweep[state][sweep["millivolts"].index(round(voltage * 1000))]
            bench_support.progress(f"{state} at {voltage} V: sweep {swept * 1e3:.4f} mA, op {expected[name] * 1e3:.4f} mA")
            self.assertAlmostEqual(swept, expected[name], delta=1e-3 * abs(expected[name]) + 1e-9, msg=name)

        self.assertGreater(expected["low_at_1v0"], 1e-3)
        self.assertLess(expected["high_at_1v0"], -1e-3)
        self.assertGreater(expected["z_at_4v2"], 1e-4)
        self.assertLess(expected["z_at_minus_1v0"], -1e-4)

    def test_wrong_kit_fails(self):
        """Runs ngspice with PDK=nokit, which cannot load its device models."""
        bench_support.progress("bench command with PDK=nokit")
        self.environment["PDK"] = "nokit"
        result = bench_support.run_bench(bench_support.case("zero_tables.ibs"), PAD, self.environment)
        self.assertNotEqual(result.returncode, 0)
        lines = result.stderr.strip().splitlines()
        self.assertEqual(len(lines), 1, msg=result.stderr)
        self.assertIn("ngspice failed", lines[0])
        self.assertNotIn("current_ratio", result.stdout)


if __name__ == "__main__":
    unittest.main()
