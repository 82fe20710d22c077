"""Pins of the playback bench's package set, read and judged without ngspice"""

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
MISSING = "sg13g2_IOPadOut4mA"
STANDIN = f"{sys.executable} {os.path.join(bench_support.PLAYBACK_CASES, 'standin_sovita_pins.py')} --switch"
PIN_THREE = "3      tri16c       sg13g2_IOPadTriOut16mA  92m    7.3n   1.3p"


def edited_case(folder, old, new):
    with open(CASE) as handle:
        text = handle.read()
    if text.count(old) != 1:
        raise AssertionError(f"package_pins.ibs holds '{old}' {text.count(old)} times, not once")
    path = os.path.join(folder, "edited.ibs")
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))
    return path


def read_pins(path, pads):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        pins = playback.package_pins(padbench.load_ibis(path), pads, "typ")
    return pins, printed.getvalue().splitlines()


class Reading(unittest.TestCase):
    def test_case_pins(self):
        bench_support.progress("pins of package_pins.ibs")
        pins, lines = read_pins(CASE, [PAD])
        self.assertEqual([pin["name"] for pin in pins], ["1", "2", "3"])
        self.assertEqual([pin["signal"] for pin in pins], ["tri16a", "tri16b", "tri16c"])
        for name, expected in (("R_pin", 0.092), ("L_pin", 7.3e-9), ("C_pin", 1.3e-12)):
            self.assertAlmostEqual(pins[2][name], expected, delta=expected * 1e-12)
        self.assertEqual(lines, [f"pin {number} typ: {model} is not an expected pad, not judged"
                                 for number, model in (("4", "POWER"), ("5", "GND"), ("6", "POWER"), ("7", "GND"))])

    def test_no_pin_values(self):
        pins, lines = read_pins(bench_support.SAMPLE, [PAD])
        self.assertIsNone(pins)
        self.assertEqual(lines, [])

    def test_pad_not_expected(self):
        pins, lines = read_pins(CASE, [MISSING])
        self.assertEqual(pins, [])
        self.assertEqual(len([line for line in lines if line.endswith("not judged")]), 7)
        self.assertIn(f"pin 3 typ: {PAD} is not an expected pad, not judged", lines)

    def test_zero_is_taken(self):
        with tempfile.TemporaryDirectory() as folder:
            path = edited_case(folder, PIN_THREE, "3 tri16c sg13g2_IOPadTriOut16mA 0 0 0")
            pins, _ = read_pins(path, [PAD])
        self.assertEqual([pins[2][name] for name in ("R_pin", "L_pin", "C_pin")], [0.0, 0.0, 0.0])

    def test_bad_values(self):
        bench_support.progress("garbled, negative, NA and repeated pins")
        cases = {
            "3 tri16c sg13g2_IOPadTriOut16mA 92x 7.3n 1.3p": "R_pin: '92x' is not a number",
            "3 tri16c sg13g2_IOPadTriOut16mA 92m 7.3e 1.3p": "L_pin: '7.3e' is not a number",
            "3 tri16c sg13g2_IOPadTriOut16mA 92m 7.3n 1.3pp": "C_pin: '1.3pp' is not a number",
            "3 tri16c sg13g2_IOPadTriOut16mA 92m 7.3n -1f": "gives C_pin -1f, a negative value",
            "3 tri16c sg13g2_IOPadTriOut16mA 92m NA 1.3p": "gives no L_pin",
            "2 tri16c sg13g2_IOPadTriOut16mA 92m 7.3n 1.3p": "pin 2 is given twice",
            "3.1 tri16c sg13g2_IOPadTriOut16mA 92m 7.3n 1.3p": "the pin name 3.1 cannot name a subcircuit",
        }
        with tempfile.TemporaryDirectory() as folder:
            for row, words in cases.items():
                with self.subTest(row=row):
                    path = edited_case(folder, PIN_THREE, row)
                    with self.assertRaisesRegex(padbench.BenchError, words.replace(".", "\\.")):
                        read_pins(path, [PAD])

    def test_bad_supply_pin(self):
        # A garbled value fails the bench on a pin that is not judged too
        with tempfile.TemporaryDirectory() as folder:
            path = edited_case(folder, "7      vss1         GND                     60m    3.1n   0.6p",
                               "7 vss1 GND 60m 3.1n 0.6q")
            with self.assertRaisesRegex(padbench.BenchError, r"\[Pin\] 7 .*'0\.6q' is not a number"):
                read_pins(path, [PAD])


class Command(unittest.TestCase):
    """Each case fails before the first ngspice run."""

    def test_garbled_values(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = bench_support.signoff_environment(folder)
            for row, words in (("3 tri16c sg13g2_IOPadTriOut16mA 92 m 7.3n 1.3p", "ecdtools cannot read"),
                               ("3 tri16c sg13g2_IOPadTriOut16mA 92m 7.3n 1,3p", "'1,3p' is not a number")):
                with self.subTest(row=row):
                    bench_support.progress(f"command on a pin row '{row}'")
                    path = edited_case(folder, PIN_THREE, row)
                    result = bench_support.run_bench(path, PAD, environment, bench_support.PLAYBACK,
                                                     ["--sovita", STANDIN])
                    bench_support.assert_bench_fails(self, result, "playback", words, "_pct")
                    self.assertNotIn("present", result.stdout)
                    self.assertFalse(os.path.exists(environment["SIGNOFF_DIR"]))


class Presence(unittest.TestCase):
    """run() with the two judges replaced, so only its reading and printing are played."""

    def run_bench(self, path, pads):
        with tempfile.TemporaryDirectory() as folder:
            environment = bench_support.signoff_environment(folder)
            with mock.patch.dict(os.environ, environment), \
                    mock.patch.object(playback, "judge_pad") as judge_pad, \
                    mock.patch.object(playback, "judge_pin") as judge_pin:
                printed = io.StringIO()
                with contextlib.redirect_stdout(printed):
                    playback.run(path, pads, playback.read_environment(), bench_support.ROOT, STANDIN)
        pads_judged = [call.args[0] for call in judge_pad.call_args_list]
        pins_judged = [call.args[0]["name"] for call in judge_pin.call_args_list]
        return printed.getvalue().splitlines(), pads_judged, pins_judged

    def figures(self, lines, name):
        return [line for line in lines if line.startswith(f"{name} = ")]

    def test_all_pins_played(self):
        bench_support.progress("presence on package_pins.ibs")
        lines, pads, pins = self.run_bench(CASE, [PAD])
        self.assertEqual(pads, [PAD])
        self.assertEqual(pins, ["1", "2", "3"])
        self.assertEqual(self.figures(lines, "pin_present"), ["pin_present = 1"])
        self.assertTrue(any(line.startswith("playback typ: the pins took ") for line in lines))

    def test_pad_on_no_pin(self):
        lines, pads, pins = self.run_bench(CASE, [MISSING, PAD])
        self.assertEqual(self.figures(lines, "present"), ["present = 0", "present = 1"])
        self.assertEqual(self.figures(lines, "pin_present"), ["pin_present = 0", "pin_present = 1"])
        self.assertIn(f"{MISSING} typ: no pin with its own R_pin, L_pin and C_pin carries the pad", lines)
        self.assertEqual(pins, ["1", "2", "3"])

    def test_pad_not_expected(self):
        lines, pads, pins = self.run_bench(CASE, [MISSING])
        self.assertEqual((pads, pins), ([], []))
        self.assertEqual(self.figures(lines, "pin_present"), ["pin_present = 0"])

    def test_pin_of_missing_model(self):
        # A pin that names a pad the file does not model is not judged, so the pad is not present
        with tempfile.TemporaryDirectory() as folder:
            path = edited_case(folder, "1      tri16a       sg13g2_IOPadTriOut16mA",
                               f"1      out4         {MISSING}")
            lines, pads, pins = self.run_bench(path, [MISSING, PAD])
        self.assertIn(f"pin 1 typ: no [Model] {MISSING} in the file, not judged", lines)
        self.assertEqual(self.figures(lines, "pin_present"), ["pin_present = 0", "pin_present = 1"])
        self.assertEqual((pads, pins), ([PAD], ["2", "3"]))

    def test_no_pin_values(self):
        bench_support.progress("presence on the sample, which has no pin values")
        lines, pads, pins = self.run_bench(bench_support.SAMPLE, [MISSING, PAD])
        self.assertEqual((pads, pins), ([PAD], []))
        self.assertEqual([line for line in lines if line.startswith("pin_")], [])
        self.assertIn("playback typ: no [Pin] row gives R_pin, L_pin and C_pin, so no pin is played", lines)


class WorstPin(bench_support.RunFolderTest):
    """play() of one pin with ramps in place of the ngspice runs."""

    def ramp(self, short):
        return [0.0, 1e-9, 2e-9, 11e-9], [0.0, 0.0, 1.0 - short, 1.0 - short]

    def play(self, shorts, pin=None, references=None):
        pin = pin or {"name": "3", "signal": "tri16c", "model": PAD, "R_pin": 0.092, "L_pin": 7.3e-9,
                      "C_pin": 1.3e-12}
        models = playback.instances(("sovita.sp", "pin_3_typ"), {"rise": ("rise.sp", "r"), "fall": ("fall.sp", "f")},
                                    "pin")

        def behaviour(kind, pad, model_file, instance, environment, load, edge, pin, kit=None):
            return self.ramp(shorts[(kind, load, edge)]), 0, 3000

        environment = dict(self.environment, SIGNOFF_NETLIST=bench_support.KIT_NETLIST)
        context = {"environment": environment, "diodes": "diodes.lib", "references": references or {}}
        printed = io.StringIO()
        with mock.patch.object(playback, "run_transistor", return_value=self.ramp(0.0)) as transistor, \
                mock.patch.object(playback, "run_behaviour", side_effect=behaviour), \
                contextlib.redirect_stdout(printed):
            playback.play(PAD, models, context, pin)
        self.transistor_runs = transistor.call_count
        return printed.getvalue().splitlines()

    def test_zero_package_reuses_the_die(self):
        bench_support.progress("pin of zero R_pin, L_pin and C_pin against the die's own runs")
        items = [(load, edge) for edge in playback.EDGES for load in playback.LOADS]
        shorts = {(kind, load, edge): 0.015625 for kind in playback.MODELS for load, edge in items}
        references = {(PAD, load, edge): self.ramp(0.0) for load, edge in items}
        bare = {"name": "1", "signal": "tri16a", "model": PAD, "R_pin": 0.0, "L_pin": 0.0, "C_pin": 0.0}
        self.play(shorts, bare, dict(references))
        self.assertEqual(self.transistor_runs, 0)

        # A pin with any value of its own gets runs of its own
        for name in ("R_pin", "L_pin", "C_pin"):
            with self.subTest(value=name):
                self.play(shorts, dict(bare, **{name: 1e-15}), dict(references))
                self.assertEqual(self.transistor_runs, 6)

    def test_both_orders(self):
        # Shorts of whole binary fractions, so each figure prints exactly
        bench_support.progress("worst pin figure first and last, in both models")
        items = [(load, edge) for edge in playback.EDGES for load in playback.LOADS]
        first, last = items[0], items[-1]
        for sovita_worst, pybis_worst in ((first, last), (last, first)):
            with self.subTest(sovita=sovita_worst, pybis=pybis_worst):
                shorts = {}
                for load, edge in items:
                    shorts[("sovita", load, edge)] = 0.03125 if (load, edge) == sovita_worst else 0.015625
                    shorts[("pybis", load, edge)] = 0.0625 if (load, edge) == pybis_worst else 0.046875
                lines = self.play(shorts)
                self.assertIn("pin_sovita_pct = 3.125000", lines)
                self.assertIn("pin_sovita_pct_3 = 3.125000", lines)
                self.assertIn("pin_pybis_pct = 6.250000", lines)
                self.assertIn("pin_pybis_pct_3 = 6.250000", lines)
                load, edge = sovita_worst
                self.assertIn(f"pin_sovita_pct_3_{load}_{edge} = 3.125000", lines)
                self.assertEqual(len([line for line in lines if line.startswith("pin_sovita_pct_3_")]), 6)
                self.assertFalse([line for line in lines if line.startswith(("sovita_pct", "pybis_pct"))])


if __name__ == "__main__":
    unittest.main()
