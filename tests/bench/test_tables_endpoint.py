"""Load-line end points of the tables bench"""

import tempfile
import unittest

import bench_support

tables = bench_support.load_bench()
padbench = bench_support.load_shared()

RISING = "[Rising Waveform]"
FALLING = "[Falling Waveform]"

# Intersections of endpoint_lines.ibs at typ, in mA and V with V the pad voltage.
# The sums are those of the hand calculation in Intersection below.
#   LOW  = 39.5 V + 0.65
#   HIGH = Pullup -30 (3.3 - V) + GND Clamp -2 + POWER Clamp 2.65 - 0.5 V = 29.5 V - 98.35
#   into 50 ohm to ground, load line -20 V:
#     LOW 59.5 V = -0.65, HIGH 49.5 V = 98.35
#   into 50 ohm to 3.3 V, load line 66 - 20 V:
#     LOW 59.5 V = 65.35, HIGH 49.5 V = 164.35
CROSSINGS = {
    0.0: (-0.65 / 59.5, 98.35 / 49.5),
    3.3: (65.35 / 59.5, 164.35 / 49.5),
}


def read_model(name, pad):
    return padbench.find_model(padbench.load_ibis(bench_support.case(name)), pad)


def line_tables(column="typ"):
    return tables.model_tables(read_model("endpoint_lines.ibs", "pad_f"), column)


def waveform(keyword, v_fixture, start_pct=0.0, end_pct=0.0):
    # Move each end outward from its intersection by its % of the table's own swing
    low, high = CROSSINGS[v_fixture]
    start, end = start_pct / 100.0, end_pct / 100.0
    swing = (high - low) / (1.0 - start - end)
    if keyword == RISING:
        first, last = low - start * swing, high + end * swing
    else:
        first, last = high + start * swing, low - end * swing
    return {"keyword": keyword, "r_fixture": 50.0, "v_fixture": v_fixture,
            "first": first, "last": last}


class Intersection(unittest.TestCase):
    # LOW into 50 ohm to VDDIO from the two-row tables of endpoint_lines.ibs, rows at
    # -4 V and 8 V, in mA and V with V the pad voltage:
    #   typ, VDDIO 3.3 V:
    #     Pulldown 40 V, GND Clamp -2, POWER Clamp 1 + 0.5 (3.3 - V) = 2.65 - 0.5 V
    #     LOW = 39.5 V + 0.65 = (3.3 - V) / 50 = 66 - 20 V, so 59.5 V = 65.35
    #     V = 1.098319 V
    #   min, VDDIO 3.0 V, V_fixture_min 3.0 V:
    #     Pulldown 20 V, GND Clamp -1, POWER Clamp 1 + 0.25 (3.0 - V) = 1.75 - 0.25 V
    #     LOW = 19.75 V + 0.75 = 60 - 20 V, so 39.75 V = 59.25
    #     V = 1.490566 V
    #   max, VDDIO 3.6 V, V_fixture_max 3.6 V:
    #     Pulldown 50 V, GND Clamp -3, POWER Clamp 2 + 0.5 (3.6 - V) = 3.8 - 0.5 V
    #     LOW = 49.5 V + 0.8 = 72 - 20 V, so 69.5 V = 71.2
    #     V = 1.024460 V
    EXPECTED = {"typ": 1.098319, "min": 1.490566, "max": 1.024460}

    def test_low_into_vddio_by_hand(self):
        model = read_model("endpoint_lines.ibs", "pad_f")
        for column, expected in self.EXPECTED.items():
            with self.subTest(column=column):
                bench_support.progress(f"endpoint_lines.ibs, {column} column, LOW into 50 ohm to VDDIO")
                into_vddio = [table for table in tables.model_waveforms(model, column)
                              if table["keyword"] == RISING and table["v_fixture"] > 0.0]
                self.assertEqual(len(into_vddio), 1)
                crossings = tables.load_line_crossings(
                    tables.model_tables(model, column), "LOW", into_vddio[0]["r_fixture"],
                    into_vddio[0]["v_fixture"], f"pad_f {column}")
                self.assertEqual(len(crossings), 1)
                self.assertAlmostEqual(crossings[0], expected, delta=0.1e-3)

    def test_file_ends_on_its_intersections(self):
        model = read_model("endpoint_lines.ibs", "pad_f")
        for column in ("typ", "min", "max"):
            with self.subTest(column=column):
                bench_support.progress(f"endpoint_lines.ibs, every end point at {column}")
                worst = tables.worst_end(tables.model_tables(model, column),
                                         tables.model_waveforms(model, column), f"pad_f {column}")
                self.assertLess(worst["pct"], 0.01)


class FallingSum(unittest.TestCase):
    # LOW sum of straight tables, VDDIO 3.3 V, clamps and pullup zero, in mA and V:
    #   Pulldown -40 at -4 V, 20 at 1 V, x at 2 V, 120 at 8 V
    #   load line into 50 ohm to ground: -20 V, so the gap is Pulldown + 20 V
    #   on -4 V to 1 V: 12 V + 8 + 20 V = 0 gives V = -0.25 V
    #   x = -10: gap 40 at 1 V and 30 at 2 V, and rising beyond, so one crossing
    #   x = -60: on 1 V to 2 V the gap is 100 - 60 V, zero at 5 / 3 V, and on 2 V
    #   to 8 V it is 50 V - 120, zero at 2.4 V, so three crossings
    def straight(self, at_two):
        zero = [(-4.0, 0.0), (8.0, 0.0)]
        return {"[Pulldown]": [(-4.0, -40e-3), (1.0, 20e-3), (2.0, at_two), (8.0, 120e-3)],
                "[GND Clamp]": zero, "[Pullup]": [(-4.7, 0.0), (7.3, 0.0)], "[POWER Clamp]": zero,
                "vddio": 3.3}

    def test_crossings_by_hand(self):
        bench_support.progress("LOW sum with a fall, into 50 ohm to ground")
        once = tables.load_line_crossings(self.straight(-10e-3), "LOW", 50.0, 0.0, "pad_g typ")
        thrice = tables.load_line_crossings(self.straight(-60e-3), "LOW", 50.0, 0.0, "pad_g typ")
        self.assertEqual(len(once), 1)
        self.assertAlmostEqual(once[0], -0.25, delta=1e-9)
        self.assertEqual(len(thrice), 3)
        for found, expected in zip(thrice, (-0.25, 5.0 / 3.0, 2.4)):
            self.assertAlmostEqual(found, expected, delta=1e-9)

    def test_farthest_crossing_judged(self):
        # A falling table that ends at -0.25 V lies 0% from the first crossing and
        # 2.65 V from the last, of a swing of 2.25 V
        bench_support.progress("end point on a sum that meets the load line three times")
        table = {"keyword": FALLING, "r_fixture": 50.0, "v_fixture": 0.0, "first": 2.0, "last": -0.25}
        points = tables.end_points(self.straight(-60e-3), [table], "pad_g typ")
        end = [point for point in points if point["end"] == "end"][0]
        self.assertEqual(end["crossings"], 3)
        self.assertAlmostEqual(end["crossing"], 2.4, delta=1e-9)
        self.assertAlmostEqual(end["pct"], 100.0 * 2.65 / 2.25, delta=1e-6)


class Limit(unittest.TestCase):
    def test_inside_and_past_both_orders(self):
        model = line_tables()
        for start_pct, end_pct in ((1.99, 2.01), (2.01, 1.99)):
            with self.subTest(start=start_pct, end=end_pct):
                bench_support.progress(f"rising table, start {start_pct}%, end {end_pct}% off")
                points = tables.end_points(model, [waveform(RISING, 0.0, start_pct, end_pct)], "pad_f typ")
                self.assertEqual([point["end"] for point in points], ["start", "end"])
                self.assertAlmostEqual(points[0]["pct"], start_pct, delta=1e-6)
                self.assertAlmostEqual(points[1]["pct"], end_pct, delta=1e-6)

                worst = tables.worst_end(model, [waveform(RISING, 0.0, start_pct, end_pct)], "pad_f typ")
                self.assertEqual(worst["end"], "start" if start_pct > end_pct else "end")
                self.assertGreater(float(padbench.figure_text(worst["pct"])), 2.0)

    def test_inside_alone_passes(self):
        model = line_tables()
        for start_pct, end_pct in ((1.99, 0.0), (0.0, 1.99)):
            with self.subTest(start=start_pct, end=end_pct):
                worst = tables.worst_end(model, [waveform(FALLING, 3.3, start_pct, end_pct)], "pad_f typ")
                self.assertLessEqual(float(padbench.figure_text(worst["pct"])), 2.0)


class WorstPick(unittest.TestCase):
    def four_tables(self, first_pct, last_pct):
        return [waveform(RISING, 0.0, start_pct=first_pct), waveform(RISING, 3.3),
                waveform(FALLING, 0.0), waveform(FALLING, 3.3, end_pct=last_pct)]

    def test_unequal_ends_both_orders(self):
        model = line_tables()
        bench_support.progress("larger distance on the first end point, then on the last")
        worst = tables.worst_end(model, self.four_tables(1.5, 0.5), "pad_f typ")
        self.assertEqual((worst["table"], worst["end"]), ("[Rising Waveform] into 50 ohm to 0 V", "start"))
        self.assertAlmostEqual(worst["pct"], 1.5, delta=1e-6)

        worst = tables.worst_end(model, self.four_tables(0.5, 1.5), "pad_f typ")
        self.assertEqual((worst["table"], worst["end"]), ("[Falling Waveform] into 50 ohm to 3.3 V", "end"))
        self.assertAlmostEqual(worst["pct"], 1.5, delta=1e-6)


class Sense(unittest.TestCase):
    def test_state_of_each_end(self):
        # A table from the LOW to the HIGH intersection ends where a rising edge
        # settles, and is a whole swing off as a falling one.
        model = line_tables()
        bench_support.progress("the same voltages as a rising and as a falling table")
        low, high = CROSSINGS[0.0]
        rising = {"keyword": RISING, "r_fixture": 50.0, "v_fixture": 0.0, "first": low, "last": high}
        points = tables.end_points(model, [rising], "pad_f typ")
        self.assertEqual([point["state"] for point in points], ["LOW", "HIGH"])
        self.assertLess(max(point["pct"] for point in points), 1e-6)

        falling = dict(rising, keyword=FALLING)
        worst = tables.worst_end(model, [falling], "pad_f typ")
        self.assertAlmostEqual(worst["pct"], 100.0, delta=1e-6)


class Failures(unittest.TestCase):
    def assert_refused(self, pad, column, words):
        bench_support.progress(f"endpoint_faults.ibs {pad} at {column}")
        with self.assertRaisesRegex(padbench.BenchError, words):
            tables.model_waveforms(read_model("endpoint_faults.ibs", pad), column)

    def test_garbled_number(self):
        self.assert_refused("pad_garbled", "typ", "'1.9.8' is not a number")

    def test_na_in_the_column(self):
        self.assert_refused("pad_na", "min", "min holds NA")
        self.assertEqual(len(tables.model_waveforms(read_model("endpoint_faults.ibs", "pad_na"), "typ")), 2)

    def test_no_falling_table(self):
        self.assert_refused("pad_no_falling", "typ", "no \\[Falling Waveform\\]")

    def test_one_row(self):
        self.assert_refused("pad_one_row", "typ", "holds 1")

    def test_reactive_fixture(self):
        self.assert_refused("pad_reactive", "max", "C_fixture = 5p")

    def test_small_swing(self):
        table = {"keyword": RISING, "r_fixture": 50.0, "v_fixture": 0.0, "first": 0.0, "last": 0.5e-3}
        with self.assertRaisesRegex(padbench.BenchError, "swings 0.500 mV"):
            tables.worst_end(line_tables(), [table], "pad_f typ")

    def test_no_intersection(self):
        # A GND Clamp of 1 A into the pin outweighs the load line, which gives
        # at most 4 V / 50 ohm = 80 mA in the searched range
        bench_support.progress("LOW sum 1 A above the load line everywhere")
        model = dict(line_tables(), **{"[GND Clamp]": [(-4.0, 1.0), (8.0, 1.0)]})
        words = "pad_f typ: \\[Rising Waveform\\] into 50 ohm to 0 V, LOW state: the LOW sum does not meet"
        with self.assertRaisesRegex(padbench.BenchError, words):
            tables.worst_end(model, [waveform(RISING, 0.0)], "pad_f typ")

    def test_command_stops_before_the_sweep(self):
        bench_support.progress("command on endpoint_faults.ibs pad_no_falling")
        with tempfile.TemporaryDirectory(prefix="tables_endpoint_") as folder:
            environment = bench_support.signoff_environment(folder)
            result = bench_support.run_bench(bench_support.case("endpoint_faults.ibs"),
                                             "pad_no_falling", environment)
        bench_support.assert_bench_fails(self, result, "tables", "no [Falling Waveform] table",
                                         "endpoint_pct")
        self.assertNotIn("present = 1", result.stdout)


if __name__ == "__main__":
    unittest.main()
