"""Predicted models, corners and environment of the unseen bench"""

import os
import tempfile
import unittest
from unittest import mock

import bench_support

unseen = bench_support.load_bench("unseen")
padbench = bench_support.load_shared()

HAND = bench_support.unseen_case("hand.ibs")
LIMITS = os.path.join(bench_support.ROOT, "signoff", "sg13g2_io.limits.toml")
ENVIRONMENT = {"SIGNOFF_VDDIO": "3.15", "SIGNOFF_TEMP": "85"}
UNSEEN = ["unseen_tt_hot", "unseen_ss_cold", "unseen_ff_warm", "unseen_sf", "unseen_fs"]


def hand_text():
    with open(HAND) as handle:
        return handle.read()


class Variants(unittest.TestCase):
    """hand.ibs with one change, read as the bench reads a prediction."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="unseen_reading_")

    def tearDown(self):
        self.folder.cleanup()

    def read(self, old="", new="", environment=ENVIRONMENT):
        text = hand_text()
        if old:
            self.assertEqual(text.count(old), 1, msg=old)
            text = text.replace(old, new)
        path = os.path.join(self.folder.name, "variant.ibs")
        with open(path, "w") as handle:
            handle.write(text)
        model = padbench.find_model(padbench.load_ibis(path), "hand_pad")
        return unseen.read_prediction(model, environment)

    def assert_refused(self, old, new, words, environment=ENVIRONMENT):
        with self.assertRaises(padbench.BenchError) as caught:
            self.read(old, new, environment)
        self.assertIn(words, str(caught.exception))

    def test_fixtures_by_voltage(self):
        bench_support.progress("hand.ibs waveforms, matched by V_fixture and not by order")
        waveforms = self.read()["waveforms"]
        self.assertEqual(list(waveforms), [("rise", "gnd50"), ("rise", "vddio50"),
                                           ("fall", "gnd50"), ("fall", "vddio50")])
        self.assertEqual(waveforms[("rise", "gnd50")][1], [0.0, 0.5, 1.3, 1.55, 1.6])
        self.assertEqual(waveforms[("rise", "vddio50")][1], [2.5, 2.9, 3.1])
        self.assertEqual(waveforms[("fall", "gnd50")][1], [1.6, 0.4, 0.0])
        self.assertEqual(waveforms[("fall", "vddio50")][1], [3.15, 2.7, 2.55])
        self.assertAlmostEqual(waveforms[("rise", "gnd50")][0][1], 0.2e-9, delta=1e-21)

    def test_tables_typ_column(self):
        tables = self.read()["tables"]
        self.assertEqual(tables["vddio"], 3.15)
        self.assertEqual(tables["[Pullup]"][0], (-3.2, 18.0e-3))
        self.assertAlmostEqual(tables["[GND Clamp]"][2][1], -0.4e-3, delta=1e-15)

    def test_garbled_tables(self):
        bench_support.progress("NA, missing and misplaced entries in the predicted tables")
        cases = [
            (" 2.15        16.0e-3    NA", " 2.15        NA         NA", "[Pulldown] typ holds NA at 2.15 V"),
            ("[POWER Clamp]\n", "[Unknown Table]\n", "has no [POWER Clamp] table"),
            ("0.5n        1.3       NA", "0.5n        NA        NA", "into 50 ohm to ground holds NA at 0.5n s"),
            ("1.5n        1.55      NA", "0.1n        1.55      NA", "does not advance in time at 0.1n s"),
            ("1.0e-9      0.40      NA        NA\n2.0e-9      0.00      NA        NA\n", "",
             "[Falling Waveform] into 50 ohm to ground holds 1 rows"),
            ("0.2n        0.5       NA", "0.2n        0..5      NA", "'0..5' is not a number"),
        ]
        for old, new, words in cases:
            with self.subTest(words=words):
                self.assert_refused(old, new, words)

    def test_fixtures_refused(self):
        bench_support.progress("wrong, missing and repeated fixtures")
        self.assert_refused("V_fixture = 0.0\n", "V_fixture = 3.3\n",
                            "V_fixture = 3.3, neither 0 nor the corner's VDDIO of 3.15 V")
        self.assert_refused("V_fixture = 0.0\n", "V_fixture = 3.15\n",
                            "[Falling Waveform] into 50 ohm to VDDIO is given twice")
        self.assert_refused("R_fixture = 50\nV_fixture = 0\n", "R_fixture = 75\nV_fixture = 0\n",
                            "R_fixture = 75, not 50 ohm")
        self.assert_refused("R_fixture = 50\nV_fixture = 0\n", "V_fixture = 0\n",
                            "[Rising Waveform] R_fixture is missing")
        start = hand_text().index("[Falling Waveform]\nR_fixture = 50\nV_fixture = 3.15")
        end = hand_text().index("[Rising Waveform]")
        self.assert_refused(hand_text()[start:end], "",
                            "[Model] hand_pad has no [Falling Waveform] into 50 ohm to VDDIO")

    def test_corner_mismatch(self):
        bench_support.progress("prediction for another VDDIO or temperature")
        self.assert_refused("", "", "[Voltage Range] typ is 3.15 V, but the corner runs at 3.3 V",
                            {"SIGNOFF_VDDIO": "3.3", "SIGNOFF_TEMP": "85"})
        self.assert_refused("", "", "[Temperature Range] typ is 85 C, but the corner runs at 25 C",
                            {"SIGNOFF_VDDIO": "3.15", "SIGNOFF_TEMP": "25"})
        self.assert_refused("[Temperature Range]  85    NA    NA\n", "",
                            "[Temperature Range] typ is missing")
        self.assert_refused("[Temperature Range]  85 ", "[Temperature Range]  NA ",
                            "[Temperature Range] typ is NA")
        self.assert_refused("[Voltage Range]      3.15", "[Voltage Range]      NA  ",
                            "[Voltage Range] typ is NA")


class Corners(unittest.TestCase):
    def test_unseen_corners_of_the_limits_file(self):
        bench_support.progress("unseen corners of signoff/sg13g2_io.limits.toml")
        corners = unseen.unseen_corners(LIMITS)
        self.assertEqual(list(corners), UNSEEN)
        self.assertEqual(corners["unseen_ss_cold"]["params"]["vddio"], 3.45)

    def test_support_corners_agree(self):
        # The tests' own corner files must give what the limits file gives
        corners = unseen.unseen_corners(LIMITS)
        for name in UNSEEN:
            with self.subTest(corner=name):
                values = bench_support.CORNERS[name]
                environment = {"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": values["process"],
                               "SIGNOFF_VDD": values["vdd"], "SIGNOFF_TEMP": values["temp"],
                               "SIGNOFF_VDDIO": values["vddio"]}
                unseen.check_corner(environment, corners[name], LIMITS)

    def test_mismatch(self):
        bench_support.progress("environment that differs from the corner's row")
        row = unseen.unseen_corners(LIMITS)["unseen_fs"]
        good = {"SIGNOFF_CORNER": "unseen_fs", "SIGNOFF_PROCESS": "fs", "SIGNOFF_VDD": "1.10",
                "SIGNOFF_TEMP": "-20", "SIGNOFF_VDDIO": "3.55"}
        unseen.check_corner(good, row, LIMITS)
        for name, value, words in (("SIGNOFF_PROCESS", "sf", "has process fs"),
                                   ("SIGNOFF_VDD", "1.2", "has vdd 1.1"),
                                   ("SIGNOFF_TEMP", "-20.5", "has temp -20"),
                                   ("SIGNOFF_VDDIO", "3.5", "has vddio 3.55")):
            with self.subTest(name=name):
                with self.assertRaisesRegex(padbench.BenchError, f"{name} is {value}, but .*{words}"):
                    unseen.check_corner(dict(good, **{name: value}), row, LIMITS)
        with self.assertRaisesRegex(padbench.BenchError, "gives no vddio"):
            unseen.check_corner(good, {"process": "fs", "vdd": 1.1, "temp": -20}, LIMITS)

    def test_bad_limits_files(self):
        bench_support.progress("missing, garbled and unseen-free limits files")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(padbench.BenchError, "does not exist"):
                unseen.unseen_corners(os.path.join(folder, "none.toml"))
            garbled = os.path.join(folder, "garbled.toml")
            with open(garbled, "w") as handle:
                handle.write("[[corner]]\nname = \"unseen_tt_hot\nprocess = \"tt\"\n")
            with self.assertRaisesRegex(padbench.BenchError, "is not valid TOML"):
                unseen.unseen_corners(garbled)
            columns = os.path.join(folder, "columns.toml")
            with open(columns, "w") as handle:
                handle.write("[[corner]]\nname = \"typ\"\nprocess = \"tt\"\n")
            with self.assertRaisesRegex(padbench.BenchError, "names no corner that begins with unseen_"):
                unseen.unseen_corners(columns)


class Environment(bench_support.RunFolderTest):
    """read_environment at the unseen corners, and the columns that the other benches keep."""

    def setUp(self):
        super().setUp()
        self.values = bench_support.signoff_environment(self.folder.name, "unseen_tt_hot")

    def read(self, corners, **changes):
        values = dict(self.values, **changes)
        with mock.patch.dict(os.environ, values, clear=True):
            return padbench.read_environment(corners)

    def test_columns_only_by_default(self):
        bench_support.progress("tables and playback still refuse an unseen corner")
        with self.assertRaisesRegex(padbench.BenchError, "SIGNOFF_CORNER is unseen_tt_hot, not typ, min or max"):
            self.read(padbench.COLUMNS)
        with mock.patch.dict(os.environ, self.values, clear=True):
            with self.assertRaisesRegex(padbench.BenchError, "not typ, min or max"):
                padbench.read_environment()
        self.assertEqual(self.read(padbench.COLUMNS, SIGNOFF_CORNER="min")["SIGNOFF_CORNER"], "min")

    def test_named_corners(self):
        corners = unseen.unseen_corners(LIMITS)
        self.assertEqual(self.read(corners)["SIGNOFF_CORNER"], "unseen_tt_hot")
        with self.assertRaisesRegex(padbench.BenchError,
                                    "SIGNOFF_CORNER is typ, not unseen_tt_hot, unseen_ss_cold, "
                                    "unseen_ff_warm, unseen_sf or unseen_fs"):
            self.read(corners, SIGNOFF_CORNER="typ")

    def test_any_corner(self):
        self.assertEqual(self.read(None, SIGNOFF_CORNER="nominal")["SIGNOFF_CORNER"], "nominal")

    def test_temperature_is_a_number(self):
        with self.assertRaisesRegex(padbench.BenchError, "SIGNOFF_TEMP is hot, not a number"):
            self.read(None, SIGNOFF_TEMP="hot")


class FileName(unittest.TestCase):
    def test_lower_case_within_40(self):
        bench_support.progress("prediction file names")
        environment = {"SIGNOFF_CORNER": "unseen_ss_cold", "SIGNOFF_DIR": "/run"}
        self.assertEqual(unseen.prediction_path("sg13g2_IOPadTriOut16mA", environment),
                         "/run/sg13g2_iopadtriout16ma_unseen_ss_cold.ibs")
        for corner in bench_support.CORNERS:
            stem = os.path.basename(unseen.prediction_path("sg13g2_IOPadTriOut30mA",
                                                           dict(environment, SIGNOFF_CORNER=corner)))
            self.assertLessEqual(len(stem) - len(".ibs"), 40)
        with self.assertRaisesRegex(padbench.BenchError, "at most 40 lower-case"):
            unseen.prediction_path("sg13g2_IOPadTriOut16mA", dict(environment, SIGNOFF_CORNER="unseen_very_long_corner"))
        with self.assertRaisesRegex(padbench.BenchError, "at most 40 lower-case"):
            unseen.prediction_path("sg13g2_IOPadTriOut16mA", dict(environment, SIGNOFF_CORNER="a/b"))


if __name__ == "__main__":
    unittest.main()
