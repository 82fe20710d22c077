"""Unseen bench run as signoff runs it"""

import os
import sys
import tempfile
import unittest

import bench_support

STANDIN = f"{sys.executable} {bench_support.STANDIN_PREDICT}"
PAD = "sg13g2_IOPadTriOut16mA"
MISSING = "sg13g2_IOPadOut4mA"
SAMPLE_PADS = f"{MISSING} {PAD} sg13g2_IOPadInOut30mA"


def figures(stdout, name):
    return [float(line.split("=")[1]) for line in stdout.splitlines() if line.startswith(f"{name} = ")]


def histogram_total(stdout, title):
    lines = stdout.splitlines()
    start = [index for index, line in enumerate(lines) if title in line]
    if len(start) != 1:
        raise AssertionError(f"{len(start)} lines hold '{title}'")
    return sum(int(line.split()[-2] if line.split()[-1].startswith("#") else line.split()[-1])
               for line in lines[start[0] + 1:start[0] + 12])


def decks(environment):
    folder = environment["SIGNOFF_DIR"]
    return sorted(name for name in os.listdir(folder) if name.endswith(".cir")) if os.path.isdir(folder) else []


class UnseenRun(unittest.TestCase):
    corner = "unseen_tt_hot"

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="unseen_bench_")
        self.environment = bench_support.signoff_environment(self.folder.name, self.corner)

    def tearDown(self):
        self.folder.cleanup()

    def run_bench(self, pads, sovita=STANDIN, extra=()):
        result = bench_support.run_bench_command(bench_support.UNSEEN, pads, self.environment,
                                                 ["--sovita", sovita, *extra])
        for line in result.stdout.splitlines():
            if " = " in line and not line.startswith(("present", "current_ratio", "ratio_", "wave_")):
                raise AssertionError(f"stray figure line: {line}")
        return result

    def assert_fails(self, result, words):
        bench_support.assert_bench_fails(self, result, "unseen", words, "current_ratio")

    def variant(self, old, new):
        with open(bench_support.unseen_case("hand.ibs")) as handle:
            text = handle.read()
        self.assertEqual(text.count(old), 1)
        path = os.path.join(self.folder.name, "variant.ibs")
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))
        return path


class Failures(UnseenRun):
    """Every case stops before the first ngspice run."""

    def test_missing_environment(self):
        del self.environment["SIGNOFF_NETLIST"]
        self.assert_fails(self.run_bench(PAD), "SIGNOFF_NETLIST is not set")

    def test_column_corner(self):
        bench_support.progress("command at typ, which is no unseen corner")
        self.environment = bench_support.signoff_environment(self.folder.name, "typ")
        self.assert_fails(self.run_bench(PAD), "SIGNOFF_CORNER is typ, not unseen_tt_hot")

    def test_corner_values(self):
        self.environment["SIGNOFF_VDD"] = "1.2"
        self.assert_fails(self.run_bench(PAD), "SIGNOFF_VDD is 1.2, but corner unseen_tt_hot")

    def test_missing_limits(self):
        result = self.run_bench(PAD, extra=["--limits", os.path.join(self.folder.name, "none.toml")])
        self.assert_fails(result, "does not exist")

    def test_command_cannot_start(self):
        bench_support.progress("prediction command that does not exist")
        result = self.run_bench(PAD, os.path.join(self.folder.name, "no_tclsh") + " bin/sovita")
        self.assert_fails(result, "cannot start the prediction command")

    def test_no_surrogate(self):
        bench_support.progress("sovita predict refusing every pad")
        result = self.run_bench(SAMPLE_PADS, STANDIN.replace(".py", ".py --fail"))
        self.assertEqual(result.returncode, 0, msg=result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual([line for line in lines if line.startswith("present")], ["present = 0"] * 3)
        said = [line for line in lines if "no prediction" in line]
        self.assertEqual(len(said), 3)
        for line in said:
            self.assertIn("sovita predict exited with status 1: sovita: no trained surrogate", line)
        self.assertIn("unseen unseen_tt_hot: no pad has a prediction, so no error is binned", lines)
        self.assertNotIn("current_ratio", result.stdout)
        self.assertNotIn("wave_", result.stdout)
        self.assertEqual(decks(self.environment), [])

    def test_build_folder(self):
        bench_support.progress("sovita predict given the bench's build folder, and its own default without one")
        failing = STANDIN.replace(".py", ".py --fail")
        given = self.run_bench(PAD, failing, ["--build", "build/ci"])
        default = self.run_bench(PAD, failing)
        calls = [[line for line in result.stdout.splitlines() if "predicting with" in line] for result in (given, default)]
        self.assertEqual([len(lines) for lines in calls], [1, 1])
        self.assertTrue(calls[0][0].endswith(" -build build/ci"), msg=calls[0][0])
        self.assertNotIn("-build", calls[1][0])

    def test_unreadable_predictions(self):
        bench_support.progress("predictions that are garbled, not written, or of another pad")
        cases = (
            ("--verbatim --source " + bench_support.case("garbled.ibs"), "ecdtools cannot read"),
            ("--silent", "exited with status 0 but wrote no"),
            ("--verbatim --source " + bench_support.unseen_case("hand.ibs"), f"holds no [Model] {PAD}"),
        )
        for options, words in cases:
            with self.subTest(options=options):
                result = self.run_bench(PAD, STANDIN.replace(".py", ".py " + options))
                self.assertEqual(result.returncode, 0, msg=result.stderr)
                lines = result.stdout.splitlines()
                self.assertEqual([line for line in lines if line.startswith("present")], ["present = 0"])
                self.assertIn(words, result.stdout)
                self.assertEqual(decks(self.environment), [])

    def test_garbled_table(self):
        bench_support.progress("prediction with NA in the typ column of [Pulldown]")
        path = self.variant(" 2.15        16.0e-3    NA", " 2.15        NA         NA")
        result = self.run_bench("hand_pad", STANDIN.replace(".py", f".py --verbatim --source {path}"))
        self.assert_fails(result, "[Model] hand_pad [Pulldown] typ holds NA at 2.15 V")
        self.assertIn("present = 1", result.stdout.splitlines())
        self.assertEqual(decks(self.environment), [])

    def test_prediction_for_another_corner(self):
        path = self.variant("[Voltage Range]      3.15", "[Voltage Range]      3.3 ")
        result = self.run_bench("hand_pad", STANDIN.replace(".py", f".py --verbatim --source {path}"))
        self.assert_fails(result, "[Voltage Range] typ is 3.3 V, but the corner runs at 3.15 V")

    def test_pad_not_in_kit(self):
        bench_support.progress("good prediction of a pad that the kit netlist lacks")
        hand = bench_support.unseen_case("hand.ibs")
        result = self.run_bench("hand_pad", STANDIN.replace(".py", f".py --verbatim --source {hand}"))
        self.assert_fails(result, "no .subckt hand_pad")
        self.assertEqual(decks(self.environment), [])


class KitRuns(UnseenRun):
    """Runs ngspice: one DC deck and four transients of sg13g2_IOPadTriOut16mA a run, about 5 s each."""

    def test_stand_in_at_unseen_tt_hot(self):
        bench_support.progress(f"command at unseen_tt_hot, stand-in holding {PAD} of the sample")
        result = self.run_bench(SAMPLE_PADS)
        self.assertEqual(result.returncode, 0, msg=result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual([line for line in lines if line.startswith("present")],
                         ["present = 0", "present = 1", "present = 0"])
        self.assertIn(f"{MISSING} unseen_tt_hot: no prediction, sovita predict exited with status 1: "
                      f"sovita: {MISSING} is left out of the predictions (stand-in has no model of it)", lines)
        self.assertEqual(len(decks(self.environment)), 5)

        # One figure of each kind, and the pad's own figures
        self.assertEqual(len(figures(result.stdout, "current_ratio")), 1)
        self.assertEqual(len(figures(result.stdout, "wave_pct")), 1)
        self.assertEqual(figures(result.stdout, "current_ratio"), figures(result.stdout, f"ratio_{PAD}"))
        self.assertEqual(figures(result.stdout, "wave_pct"), figures(result.stdout, f"wave_{PAD}"))
        four = [max(figures(result.stdout, f"wave_{PAD}_{edge}_{fixture}"))
                for edge in ("rise", "fall") for fixture in ("gnd50", "vddio50")]
        self.assertEqual(max(four), figures(result.stdout, "wave_pct")[0])

        # The sample holds the typ column at 3.3 V and 25 C, far from this corner
        self.assertGreater(figures(result.stdout, "current_ratio")[0], 1.0)
        self.assertGreater(figures(result.stdout, "wave_pct")[0], 5.0)

        # Every compared point is binned: 1036 sweep points from -3.6 V to 6.75 V, where every
        # table holds a row, in three states, and the 433 + 373 + 327 + 379 rows of the four waveforms
        self.assertEqual(histogram_total(result.stdout, "current errors of 3108 points on 1 pad"), 3108)
        self.assertEqual(histogram_total(result.stdout, "waveform errors of 1512 time points on 1 pad"), 1512)
        self.assertRegex(lines[-1], r"^unseen unseen_tt_hot: [0-9.]+ CPU seconds \([0-9.]+ in ngspice and sovita\)")

    def test_wrong_kit(self):
        bench_support.progress("command with PDK=nokit, whose models ngspice cannot load")
        self.environment["PDK"] = "nokit"
        result = self.run_bench(PAD)
        self.assert_fails(result, "ngspice failed")
        self.assertIn("present = 1", result.stdout.splitlines())


class SampleAtTyp(UnseenRun):
    """Runs ngspice at typ with --any-corner: the flow's own typ column must come back."""

    corner = "typ"

    def test_typ_column_round_trip(self):
        bench_support.progress(f"command at typ on the typ column of the sample, {PAD}")
        result = self.run_bench(PAD, extra=["--any-corner"])
        self.assertEqual(result.returncode, 0, msg=result.stderr)
        self.assertEqual([line for line in result.stdout.splitlines() if line.startswith("present")],
                         ["present = 1"])

        # The flow ran the same transients, so only the six printed digits differ
        for edge in ("rise", "fall"):
            for fixture in ("gnd50", "vddio50"):
                self.assertLess(figures(result.stdout, f"wave_{PAD}_{edge}_{fixture}")[0], 0.01)

        # Its tables sit on the grid G, so the sweep points between its rows are interpolated
        self.assertLess(figures(result.stdout, "current_ratio")[0], 1.0)
        # 1051 sweep points from -3.6 V to 6.9 V in three states
        self.assertEqual(histogram_total(result.stdout, "current errors of 3153 points on 1 pad"), 3153)


if __name__ == "__main__":
    unittest.main()
