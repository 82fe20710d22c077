"""Package set of the playback bench in ngspice, on pin 3 of package_pins.ibs at typ (about a minute)"""

import contextlib
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

import bench_support

playback = bench_support.load_bench("playback")
padbench = bench_support.load_shared()

CASE = os.path.join(bench_support.PLAYBACK_CASES, "package_pins.ibs")
PAD = "sg13g2_IOPadTriOut16mA"
STANDIN = f"{sys.executable} {os.path.join(bench_support.PLAYBACK_CASES, 'standin_sovita_pins.py')}"
LIMIT = 5.0


def figures(lines, name):
    return [float(line.split("=")[1]) for line in lines if line.startswith(f"{name} = ")]


class PinRuns(unittest.TestCase):
    """The bench's own functions on pin 3, the greatest package, into a scratch folder at typ."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="playback_pins_")
        self.kit = mock.patch.dict(os.environ, bench_support.signoff_environment(self.folder.name))
        self.kit.start()
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            self.environment = playback.read_environment()
            self.pin = playback.package_pins(padbench.load_ibis(CASE), [PAD], "typ")[2]

    def tearDown(self):
        self.kit.stop()
        self.folder.cleanup()

    def context(self, sovita=STANDIN):
        with contextlib.redirect_stdout(io.StringIO()):
            return playback.bench_context(CASE, self.environment, bench_support.ROOT, sovita)

    def test_pybis_repair(self):
        # Into 50 ohm to VDDIO the rising edge rings, and the ringing follows L_pin
        bench_support.progress("pybis2spice on pin 3 with and without its package repair, rising into 50 ohm to VDDIO")
        context = self.context()
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            repaired = playback.write_pybis_models(PAD, context, self.pin)["rise"]
        repairs = printed.getvalue().splitlines()
        for words in ("C_pkg 8.5e-13 F of the component's [Package] set to pin 3's C_pin 1.3e-12 F",
                      "L_pkg 4.5e-09 H of the component's [Package] set to pin 3's L_pin 7.3e-09 H",
                      "R_pkg 0.07 ohm of the component's [Package] set to pin 3's R_pin 0.092 ohm"):
            self.assertIn(f"pin 3 typ: pybis2spice repair, RISE export: {words}", repairs)

        # The same export with the line and switch repairs alone, at the component's [Package]
        data, exports = playback.pybis_exports(PAD, context)
        text, name, _ = playback.repair_subckt_line(exports["rise"], "rise")
        text = playback.repair_switches(text, "rise")[0]
        unrepaired = os.path.join(self.environment["SIGNOFF_DIR"], "pybis_unrepaired.sp")
        with open(unrepaired, "w") as handle:
            handle.write(text)

        subckt = padbench.kit_subckt(self.environment["SIGNOFF_NETLIST"], PAD)
        reference = playback.run_transistor(PAD, subckt, self.environment, context["diodes"], "vddio50", "rise",
                                            self.pin)
        pct = {}
        for label, (path, subckt_name), pin in (("repaired", repaired, self.pin),
                                                ("unrepaired", (unrepaired, name), dict(self.pin, name="3u"))):
            waveform = playback.run_behaviour("pybis", PAD, path, f"Xmodel pin {subckt_name} delay=1.05e-09",
                                              self.environment, "vddio50", "rise", pin)[0]
            pct[label] = playback.difference_pct(waveform, reference)["pct"]
            bench_support.progress(f"{label}: {pct[label]:.3f}% of the swing")
        self.assertLess(pct["repaired"], LIMIT)
        self.assertGreater(pct["unrepaired"] - pct["repaired"], 1.0)

    def test_sovita_package_too_large(self):
        bench_support.progress("Sovita's model of pin 3 with L_pin and C_pin ten times too large, 18 runs")
        context = self.context(STANDIN + " --scale 10")
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            playback.judge_pin(self.pin, context)
        lines = printed.getvalue().splitlines()
        with open(os.path.join(self.environment["SIGNOFF_DIR"], "sovita_pin3_typ.sp")) as handle:
            self.assertIn("Lpin die mid 7.3e-08", handle.read())
        sovita, pybis = figures(lines, "pin_sovita_pct"), figures(lines, "pin_pybis_pct")
        bench_support.progress(f"pin_sovita_pct {sovita}, pin_pybis_pct {pybis}")
        self.assertEqual(len(sovita), 1)
        self.assertGreater(sovita[0], LIMIT)
        self.assertLess(pybis[0], LIMIT)


class RealRun(unittest.TestCase):
    """The bench command on a copy of the case with pin 3 alone, 36 runs."""

    def test_pin_three(self):
        bench_support.progress("command on pin 3 of package_pins.ibs at typ, about half a minute")
        with open(CASE) as handle:
            text = handle.read()
        for row in ("1      tri16a       sg13g2_IOPadTriOut16mA  47m    2.2n   0.44p\n",
                    "2      tri16b       sg13g2_IOPadTriOut16mA  70m    4.5n   0.85p\n",
                    "1              iovss         iovdd       iovss          iovdd\n",
                    "2              iovss         iovdd       iovss          iovdd\n"):
            self.assertEqual(text.count(row), 1, msg=row)
            text = text.replace(row, "")

        with tempfile.TemporaryDirectory(prefix="playback_pins_") as folder:
            path = os.path.join(folder, "pin_three.ibs")
            with open(path, "w") as handle:
                handle.write(text)
            environment = bench_support.signoff_environment(folder)
            result = bench_support.run_bench(path, PAD, environment, bench_support.PLAYBACK,
                                             ["--sovita", STANDIN])
            runs = [name for name in os.listdir(environment["SIGNOFF_DIR"]) if name.endswith(".cir")]

        self.assertEqual(result.returncode, 0, msg=result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(len(runs), 36)
        self.assertEqual(figures(lines, "present"), [1.0])
        self.assertEqual(figures(lines, "pin_present"), [1.0])
        for name in ("sovita_pct", "pybis_pct", "pin_sovita_pct", "pin_pybis_pct"):
            values = figures(lines, name)
            bench_support.progress(f"{name} = {values[0]:.6f}")
            self.assertEqual(len(values), 1)
            self.assertGreater(values[0], 0.0)
            self.assertLess(values[0], LIMIT)
        for kind in ("sovita", "pybis"):
            self.assertEqual(len([line for line in lines if line.startswith(f"pin_{kind}_pct_3_")]), 6)
            self.assertEqual(figures(lines, f"pin_{kind}_pct_3"), figures(lines, f"pin_{kind}_pct"))
        seconds = [line for line in lines if line.startswith("playback typ: the pins took ")]
        self.assertEqual(len(seconds), 1)
        bench_support.progress(seconds[0])


if __name__ == "__main__":
    unittest.main()
