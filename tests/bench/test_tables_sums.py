"""State sums and interpolation of the tables bench"""

import unittest

import bench_support

tables = bench_support.load_bench()
padbench = bench_support.load_shared()


def read_case(name, model, column):
    ibis = padbench.load_ibis(bench_support.case(name))
    return tables.model_tables(padbench.find_model(ibis, model), column)


class StateSums(unittest.TestCase):
    # Hand calculation at pad 2.0 V from the two-row tables of two_point.ibs,
    # where every table runs from -1.0 V to 4.0 V.
    #   typ, VDDIO 3.3 V, so the supply-referenced tables are read at 1.3 V:
    #     Pulldown(2.0)    = -20 + 50 * 3.0 / 5 = 10.0 mA
    #     GND Clamp(2.0)   = -40 + 35 * 3.0 / 5 = -19.0 mA
    #     Pullup(1.3)      =   6 - 40 * 2.3 / 5 = -12.4 mA
    #     POWER Clamp(1.3) =  44 - 40 * 2.3 / 5 = 25.6 mA
    #   min, VDDIO 3.0 V, read at 1.0 V:
    #     Pulldown 8.0, GND Clamp -15.0, Pullup -9.0, POWER Clamp 26.0 mA
    #   max, VDDIO 3.6 V, read at 1.6 V:
    #     Pulldown 12.0, GND Clamp -26.0, Pullup -16.4, POWER Clamp 24.6 mA
    EXPECTED = {
        "typ": {"Z": 6.6e-3, "HIGH": -5.8e-3, "LOW": 16.6e-3},
        "min": {"Z": 11.0e-3, "HIGH": 2.0e-3, "LOW": 19.0e-3},
        "max": {"Z": -1.4e-3, "HIGH": -17.8e-3, "LOW": 10.6e-3},
    }

    def test_sums_by_hand(self):
        for column, expected in self.EXPECTED.items():
            with self.subTest(column=column):
                bench_support.progress(f"two_point.ibs, {column} column, pad 2.0 V")
                sums = tables.state_sums(read_case("two_point.ibs", "pad_a", column), 2.0)
                for state in tables.STATES:
                    self.assertAlmostEqual(sums[state], expected[state], delta=1e-9, msg=state)

    def test_vddio_from_voltage_range(self):
        self.assertEqual(read_case("two_point.ibs", "pad_a", "typ")["vddio"], 3.3)
        self.assertEqual(read_case("two_point.ibs", "pad_a", "min")["vddio"], 3.0)
        self.assertEqual(read_case("two_point.ibs", "pad_a", "max")["vddio"], 3.6)

    def test_pullup_against_pad_voltage_is_caught(self):
        # Reading [Pullup] and [POWER Clamp] at V instead of VDDIO - V gives
        # HIGH = -19.0 + 20.0 - 18.0 = -17.0 mA at typ, not -5.8 mA.
        bench_support.progress("typ column with the supply-referenced tables read at V")
        model = read_case("two_point.ibs", "pad_a", "typ")
        wrong = (tables.interpolate(model["[GND Clamp]"], 2.0)
                 + tables.interpolate(model["[POWER Clamp]"], 2.0)
                 + tables.interpolate(model["[Pullup]"], 2.0))
        self.assertAlmostEqual(wrong, -17.0e-3, delta=1e-9)
        high = tables.state_sums(model, 2.0)["HIGH"]
        self.assertGreater(tables.point_ratio(wrong, high), 1.0)

    def test_scale_suffix(self):
        # [GND Clamp] typ at -1.0 V is written as -40.0mA
        model = read_case("two_point.ibs", "pad_a", "typ")
        self.assertAlmostEqual(model["[GND Clamp]"][0][1], -40.0e-3, delta=1e-15)


class Interpolation(unittest.TestCase):
    def setUp(self):
        self.model = read_case("five_point.ibs", "pad_c", "typ")

    def test_off_the_grid(self):
        bench_support.progress("five_point.ibs [Pulldown] between 0.3 V and 1.7 V")
        # 2 + (11 - 2) * 0.7 / 1.4 = 6.5 mA
        self.assertAlmostEqual(tables.interpolate(self.model["[Pulldown]"], 1.0), 6.5e-3, delta=1e-12)
        # -30 + 26 * 0.75 / 1.5 = -17 mA in the first interval
        self.assertAlmostEqual(tables.interpolate(self.model["[Pulldown]"], -1.25), -17.0e-3, delta=1e-12)

    def test_last_interval(self):
        bench_support.progress("five_point.ibs [Pulldown] between 1.7 V and 5.0 V")
        # 11 + 8 * 2.475 / 3.3 = 17 mA
        self.assertAlmostEqual(tables.interpolate(self.model["[Pulldown]"], 4.175), 17.0e-3, delta=1e-12)

    def test_on_rows_and_beyond(self):
        pulldown = self.model["[Pulldown]"]
        for voltage, current in ((-2.0, -30.0e-3), (-0.5, -4.0e-3), (0.3, 2.0e-3), (1.7, 11.0e-3), (5.0, 19.0e-3)):
            self.assertAlmostEqual(tables.interpolate(pulldown, voltage), current, delta=1e-15)
        self.assertAlmostEqual(tables.interpolate(pulldown, 6.0), 19.0e-3, delta=1e-15)
        self.assertAlmostEqual(tables.interpolate(pulldown, -3.0), -30.0e-3, delta=1e-15)

    def test_rows_written_downward(self):
        bench_support.progress("five_point.ibs [Pullup], written from 5.0 V down")
        # HIGH at pad 2.3 V reads [Pullup] at 1.0 V: -2 - 9 * 0.7 / 1.4 = -6.5 mA
        self.assertAlmostEqual(tables.state_sums(self.model, 2.3)["HIGH"], -6.5e-3, delta=1e-12)


class IbisNumbers(unittest.TestCase):
    def test_forms(self):
        cases = {"1.5e-3": 1.5e-3, "-2.0mA": -2.0e-3, "10.0m": 10.0e-3, ".5": 0.5,
                 "+3": 3.0, "4.7uA": 4.7e-6, "2": 2.0, "1.0E+01": 10.0, "3.3V": 3.3}
        for text, value in cases.items():
            with self.subTest(text=text):
                self.assertAlmostEqual(padbench.ibis_number(text, "test"), value, delta=abs(value) * 1e-12)

    def test_rejects(self):
        for text in ("NA", "abc", "1.0.0", "", "--1", "-4.66163e", "1e-3x", "m", "1e-3m"):
            with self.subTest(text=text):
                with self.assertRaises(padbench.BenchError):
                    padbench.ibis_number(text, "test")


if __name__ == "__main__":
    unittest.main()
