"""Figures and histograms of the unseen bench"""

import unittest

import bench_support

unseen = bench_support.load_bench("unseen")
padbench = bench_support.load_shared()

NS = 1e-9
HAND = bench_support.unseen_case("hand.ibs")
ENVIRONMENT = {"SIGNOFF_VDDIO": "3.15", "SIGNOFF_TEMP": "85"}


def hand_prediction():
    model = padbench.find_model(padbench.load_ibis(HAND), "hand_pad")
    return unseen.read_prediction(model, ENVIRONMENT)


def sweep(low, high, z):
    # Outer points lie outside the range of the hand tables, -3.15 V to 6.3 V, and are not compared
    return {"millivolts": [-3160, 1150, 5150, 6310],
            "LOW": [1.0, *low, 1.0], "HIGH": [1.0, *high, 1.0], "Z": [1.0, *z, 1.0]}


def direct(times_ns, values):
    return [time * NS for time in times_ns], list(values)


# Direct rising edge into 50 ohm to ground, with c2p crossing VDD/2 at 1.05 ns
DIRECT_RISE = direct([0, 1.05, 1.45, 2.05, 10.05, 11.1], [0.0, 0.0, 1.2, 1.5, 1.6, 1.6])


class CurrentRatio(unittest.TestCase):
    # Hand calculation from the tables of hand.ibs, VDDIO 3.15 V, so [Pullup] and
    # [POWER Clamp] are read at 3.15 - V.
    #   pad 1.15 V, read at 2.0 V:
    #     Pulldown(1.15)    = 2 + 14 * 1.0 / 2.0            =   9.0 mA
    #     GND Clamp(1.15)   = -0.4 + 1.23 * 1.0 / 6.15      =  -0.2 mA
    #     Pullup(2.0)       = -6 - 10 * 1.0 / 2.0           = -11.0 mA
    #     POWER Clamp(2.0)  = 0.5 - 1.2 * 1.7 / 6.0         =  0.16 mA
    #     Z -0.04, LOW 8.96, HIGH -11.04 mA
    #   pad 5.15 V, read at -2.0 V (Pulldown in its last interval):
    #     Pulldown(5.15)    = 16 + 16.6 * 3.0 / 4.15        =  28.0 mA
    #     GND Clamp(5.15)   = -0.4 + 1.23 * 5.0 / 6.15      =   0.6 mA
    #     Pullup(-2.0)      = 18 - 16.5 * 1.2 / 3.0         =  11.4 mA
    #     POWER Clamp(-2.0) = 60 - 58 * 1.2 / 2.5           = 32.16 mA
    #     Z 32.76, LOW 60.76, HIGH 44.16 mA
    # Against the direct currents below, with limits max(5%, 0.5 mA):
    #   1.15 V  LOW  |8.96 - 10| / 0.5     = 2.08
    #           HIGH |-11.04 + 11| / 0.55  = 0.072727
    #           Z    |-0.04 - 0| / 0.5     = 0.08
    #   5.15 V  LOW  |60.76 - 60| / 3.0    = 0.253333
    #           HIGH |44.16 - 41| / 2.05   = 1.541463
    #           Z    |32.76 - 30| / 1.5    = 1.84
    DIRECT = sweep([10.0e-3, 60.0e-3], [-11.0e-3, 41.0e-3], [0.0, 30.0e-3])

    def test_hand_calculation(self):
        bench_support.progress("hand.ibs against four direct points, by hand")
        worst, by_state, errors = unseen.compare_currents(hand_prediction()["tables"], self.DIRECT)
        self.assertEqual((worst["state"], worst["voltage"]), ("LOW", 1.15))
        self.assertAlmostEqual(worst["ratio"], 2.08, delta=1e-9)
        self.assertAlmostEqual(worst["model"], 8.96e-3, delta=1e-12)
        self.assertAlmostEqual(by_state["LOW"], 2.08, delta=1e-9)
        self.assertAlmostEqual(by_state["HIGH"], 3.16 / 2.05, delta=1e-9)
        self.assertAlmostEqual(by_state["Z"], 1.84, delta=1e-9)
        expected = [2.08, 0.04 / 0.55, 0.08, 0.76 / 3.0, 3.16 / 2.05, 1.84]
        self.assertEqual(len(errors), len(expected))
        for got, want in zip(errors, expected):
            self.assertAlmostEqual(got, want, delta=1e-9)

    def test_conventions_would_show(self):
        bench_support.progress("doubled currents, reversed sense and [Pullup] read at V")
        tables = bench_support.load_bench()
        predicted = hand_prediction()["tables"]

        # LOW at 1.15 V doubles to 17.92 mA, ratio 15.84, and reverses to -8.96 mA, ratio 37.92
        doubled = dict(predicted)
        reversed_sense = dict(predicted)
        for keyword in tables.TABLES:
            doubled[keyword] = [(voltage, 2 * current) for voltage, current in predicted[keyword]]
            reversed_sense[keyword] = [(voltage, -current) for voltage, current in predicted[keyword]]
        self.assertAlmostEqual(unseen.compare_currents(doubled, self.DIRECT)[2][0], 15.84, delta=1e-9)
        self.assertAlmostEqual(unseen.compare_currents(reversed_sense, self.DIRECT)[2][0], 37.92, delta=1e-9)

        # [Pullup] and [POWER Clamp] read at the pad voltage of 1.15 V give HIGH
        # -0.2 + (0.5 - 1.2 * 0.85 / 6.0) + (-6 - 10 * 0.15 / 2.0) = -6.62 mA, ratio 4.38 / 0.55 = 7.96
        wrong = (tables.interpolate(predicted["[GND Clamp]"], 1.15)
                 + tables.interpolate(predicted["[POWER Clamp]"], 1.15)
                 + tables.interpolate(predicted["[Pullup]"], 1.15))
        self.assertAlmostEqual(wrong, -6.62e-3, delta=1e-12)
        self.assertAlmostEqual(tables.point_ratio(wrong, -11.0e-3), 4.38 / 0.55, delta=1e-9)

    def test_limit_just_past_and_inside(self):
        bench_support.progress("LOW at 1.15 V 0.5 mA off, give or take 0.05 uA")
        for direct_low, past in ((9.46005e-3, True), (9.45995e-3, False)):
            with self.subTest(direct=direct_low):
                points = sweep([direct_low, 60.76e-3], [-11.04e-3, 44.16e-3], [-0.04e-3, 32.76e-3])
                ratio = unseen.compare_currents(hand_prediction()["tables"], points)[0]["ratio"]
                self.assertEqual(ratio > 1.0, past, msg=f"ratio {ratio}")
                self.assertEqual(float(padbench.figure_text(ratio)) > 1.0, past)

    def test_worst_point_both_orders(self):
        bench_support.progress("worst point first in the sweep, then last")
        exact = {"LOW": [8.96e-3, 60.76e-3], "HIGH": [-11.04e-3, 44.16e-3], "Z": [-0.04e-3, 32.76e-3]}
        first = sweep([9.96e-3, 60.76e-3], exact["HIGH"], [-0.04e-3, 31.76e-3])
        last = sweep([9.46e-3, 60.76e-3], exact["HIGH"], [-0.04e-3, 30.76e-3])
        predicted = hand_prediction()["tables"]
        worst = unseen.compare_currents(predicted, first)[0]
        self.assertEqual((worst["state"], worst["voltage"]), ("LOW", 1.15))
        self.assertAlmostEqual(worst["ratio"], 2.0, delta=1e-9)
        worst = unseen.compare_currents(predicted, last)[0]
        self.assertEqual((worst["state"], worst["voltage"]), ("Z", 5.15))
        self.assertAlmostEqual(worst["ratio"], 2.0 / 1.538, delta=1e-9)

    def test_short_sweep_refused(self):
        points = {"millivolts": [-3140, 1150, 6310], "LOW": [0.0] * 3, "HIGH": [0.0] * 3, "Z": [0.0] * 3}
        with self.assertRaisesRegex(padbench.BenchError, "does not cover the range of the predicted tables"):
            unseen.compare_currents(hand_prediction()["tables"], points)


class WaveformDifference(unittest.TestCase):
    # Hand calculation for the rising table of hand.ibs into 50 ohm to ground
    # against DIRECT_RISE, whose swing is 1.6 V. Each table time is read 1.05 ns
    # later in the direct run:
    #   0.0 ns -> 1.05 ns  direct 0.0                      table 0.0   0
    #   0.2 ns -> 1.25 ns  direct 1.2 * 0.2 / 0.4 = 0.6     table 0.5   6.25%
    #   0.5 ns -> 1.55 ns  direct 1.2 + 0.3 / 6 = 1.25      table 1.3   3.125%
    #   1.5 ns -> 2.55 ns  direct 1.5 + 0.1 / 16 = 1.50625  table 1.55  2.734375%
    #   3.0 ns -> 4.05 ns  direct 1.5 + 0.1 / 4 = 1.525     table 1.6   4.6875%
    EXPECTED = [0.0, 6.25, 3.125, 2.734375, 4.6875]

    def table(self):
        return hand_prediction()["waveforms"][("rise", "gnd50")]

    def test_hand_calculation(self):
        bench_support.progress("hand.ibs rising into 50 ohm to ground, by hand")
        figure = unseen.compare_waveform(self.table(), DIRECT_RISE)
        self.assertAlmostEqual(figure["swing"], 1.6, delta=1e-12)
        self.assertAlmostEqual(figure["pct"], 6.25, delta=1e-9)
        self.assertAlmostEqual(figure["time"], 0.2 * NS, delta=1e-18)
        for got, want in zip(figure["errors"], self.EXPECTED):
            self.assertAlmostEqual(got, want, delta=1e-9)

    def shifted_run(self, shift_ns):
        times, values = self.table()
        return ([0.0] + [time_point + shift_ns * NS for time_point in times] + [11.1 * NS],
                [values[0]] + values + [values[-1]])

    def test_crossing(self):
        bench_support.progress("run equal to the table 1.05 ns later, and 1.0 ns later")
        self.assertAlmostEqual(unseen.compare_waveform(self.table(), self.shifted_run(1.05))["pct"],
                               0.0, delta=1e-9)
        # At 0.2 ns the run reads 0.5 + 0.8 * 0.05 / 0.3 = 0.6333 V, 8.33% off
        early = unseen.compare_waveform(self.table(), self.shifted_run(1.0))
        self.assertAlmostEqual(early["pct"], 100.0 * 0.8 / 6 / 1.6, delta=1e-9)

    def test_swapped_edge_and_sense(self):
        bench_support.progress("rising table against a falling run, and inverted")
        times, values = self.table()
        falling = direct([0, 1.05, 1.45, 2.05, 10.05, 11.1], [1.6, 1.6, 0.4, 0.1, 0.0, 0.0])
        self.assertAlmostEqual(unseen.compare_waveform((times, values), falling)["pct"], 100.0, delta=1e-9)
        inverted = [1.6 - value for value in values]
        self.assertAlmostEqual(unseen.compare_waveform((times, inverted), DIRECT_RISE)["pct"], 100.0,
                               delta=1e-9)

    def test_limit_just_past_and_inside(self):
        bench_support.progress("point at 0.2 ns 5% of the swing off, give or take 1.6 uV")
        times, values = self.table()
        for offset, past in ((0.0800016, True), (0.0799984, False)):
            with self.subTest(offset=offset):
                shifted = list(values)
                shifted[1] = 0.6 + offset
                figure = unseen.compare_waveform((times, shifted), DIRECT_RISE)
                self.assertEqual(figure["pct"] > 5.0, past, msg=f"{figure['pct']}%")
                self.assertEqual(float(padbench.figure_text(figure["pct"])) > 5.0, past)

    def test_worst_time_both_orders(self):
        bench_support.progress("worst time point first in the table, then last")
        times = [0.0, 1.0 * NS, 2.0 * NS]
        settled = direct([0, 0.5, 11.1], [0.0, 1.0, 1.0])
        first = unseen.compare_waveform((times, [0.7, 0.9, 0.8]), settled)
        last = unseen.compare_waveform((times, [0.8, 0.9, 0.7]), settled)
        self.assertEqual(first["time"], 0.0)
        self.assertEqual(last["time"], 2.0 * NS)
        self.assertAlmostEqual(first["pct"], 30.0, delta=1e-9)
        self.assertAlmostEqual(last["pct"], 30.0, delta=1e-9)

    def test_table_past_the_run(self):
        bench_support.progress("table that ends after the direct run")
        times = [0.0, 10.06 * NS]
        with self.assertRaisesRegex(padbench.BenchError, "outside the run"):
            unseen.compare_waveform((times, [0.0, 1.6]), DIRECT_RISE)

    def test_flat_run_refused(self):
        with self.assertRaisesRegex(padbench.BenchError, "too little to judge"):
            unseen.compare_waveform(self.table(), direct([0, 11.1], [0.8, 0.8]))

    def test_worst_waveform_both_orders(self):
        playback = bench_support.load_bench("playback")
        first = {("rise", "gnd50"): {"pct": 4.0}, ("rise", "vddio50"): {"pct": 1.0},
                 ("fall", "gnd50"): {"pct": 2.0}, ("fall", "vddio50"): {"pct": 3.0}}
        last = {("rise", "gnd50"): {"pct": 1.0}, ("rise", "vddio50"): {"pct": 2.0},
                ("fall", "gnd50"): {"pct": 3.0}, ("fall", "vddio50"): {"pct": 4.0}}
        self.assertEqual(playback.worst_item(first), ("rise", "gnd50"))
        self.assertEqual(playback.worst_item(last), ("fall", "vddio50"))


class Interpolation(unittest.TestCase):
    # Run points all differ, in time and in value
    TIMES = [0.0, 1.0 * NS, 3.0 * NS, 7.0 * NS]
    VALUES = [2.0, 4.0, 0.5, 8.5]

    def test_off_the_grid(self):
        bench_support.progress("run value between its points")
        # 2 + 2 * 0.5 = 3.0 and 4 - 3.5 * 0.25 = 3.125
        self.assertAlmostEqual(unseen.value_at(self.TIMES, self.VALUES, 0.5 * NS), 3.0, delta=1e-12)
        self.assertAlmostEqual(unseen.value_at(self.TIMES, self.VALUES, 1.5 * NS), 3.125, delta=1e-12)

    def test_last_interval(self):
        bench_support.progress("run value in its last interval")
        # 0.5 + 8 * 3 / 4 = 6.5
        self.assertAlmostEqual(unseen.value_at(self.TIMES, self.VALUES, 6.0 * NS), 6.5, delta=1e-12)
        self.assertEqual(unseen.value_at(self.TIMES, self.VALUES, 7.0 * NS), 8.5)

    def test_on_points(self):
        for time_point, value in zip(self.TIMES, self.VALUES):
            self.assertAlmostEqual(unseen.value_at(self.TIMES, self.VALUES, time_point), value, delta=1e-12)

    def test_repeated_time(self):
        # ngspice writes a breakpoint twice, and the later value holds from there on
        times = [0.0, 1.0 * NS, 1.0 * NS, 2.0 * NS]
        self.assertEqual(unseen.value_at(times, [0.0, 0.0, 1.0, 3.0], 1.0 * NS), 1.0)
        self.assertAlmostEqual(unseen.value_at(times, [0.0, 0.0, 1.0, 3.0], 1.5 * NS), 2.0, delta=1e-12)

    def test_outside(self):
        with self.assertRaisesRegex(padbench.BenchError, "outside the run"):
            unseen.value_at(self.TIMES, self.VALUES, -0.1 * NS)
        with self.assertRaisesRegex(padbench.BenchError, "outside the run"):
            unseen.value_at(self.TIMES, self.VALUES, 7.001 * NS)


class Histogram(unittest.TestCase):
    def test_bins(self):
        bench_support.progress("bin edges at 0.1, 0.9 and the limit")
        counts = unseen.histogram([0.0, 0.0999999, 0.1, 0.3, 0.95, 1.0, 1.0000001, 7.0], 1.0)
        self.assertEqual(counts, [2, 1, 0, 1, 0, 0, 0, 0, 0, 2, 2])

    def test_percent_bins(self):
        # 5% limit, bins of 0.5%
        counts = unseen.histogram([0.25, 0.5, 4.9999, 5.0, 5.0001], 5.0)
        self.assertEqual(counts, [1, 1, 0, 0, 0, 0, 0, 0, 0, 2, 1])

    def test_hand_case(self):
        # The six errors of the current hand calculation
        counts = unseen.histogram([2.08, 0.072727, 0.08, 0.253333, 1.541463, 1.84], 1.0)
        self.assertEqual(counts, [2, 0, 1, 0, 0, 0, 0, 0, 0, 0, 3])

    def test_lines(self):
        bench_support.progress("histogram lines, bars scaled to the largest count")
        lines = unseen.histogram_lines([100, 0, 1, 0, 0, 0, 0, 0, 0, 0, 50], 5.0, "%")
        self.assertEqual(len(lines), 11)
        self.assertEqual(lines[0].split(), ["0.0", "to", "0.5%", "100", "#" * 50])
        self.assertEqual(lines[1].split(), ["0.5", "to", "1.0%", "0"])
        self.assertEqual(lines[2].split(), ["1.0", "to", "1.5%", "1", "#"])
        self.assertEqual(lines[10].split(), ["above", "5.0%", "50", "#" * 25])
        for line in lines:
            self.assertNotIn("=", line)


if __name__ == "__main__":
    unittest.main()
