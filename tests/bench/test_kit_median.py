"""Errors and median of the kit bench (no ngspice)"""

import unittest

import bench_support

kit = bench_support.load_bench("kit")
padbench = bench_support.load_shared()

LIMIT = 25.0


def errors_of(measured_over_kit, kit_value=2.0):
    """Table errors of one table whose loads are measured at the given ratios to the kit's value."""
    loads = [float(index + 1) for index in range(len(measured_over_kit))]
    points = {kind: {} for kind in kit.TABLES}
    measured = {}
    for load, ratio in zip(loads, measured_over_kit):
        points["cell_rise"][load] = kit_value
        measured[("rise", load)] = {"delay": kit_value * ratio, "transition": 0.0}
    return kit.table_errors(points, measured)["cell_rise"]


class Median(unittest.TestCase):
    def test_limit(self):
        bench_support.progress("a median just past 25% and one just inside, through the error and the figure")
        past = kit.median(errors_of([1.0, 1.2500001, 1.6]).values())
        inside = kit.median(errors_of([1.0, 1.2499999, 1.6]).values())
        self.assertGreater(past, LIMIT)
        self.assertLess(inside, LIMIT)

        # The figure rounds up, so the median past the limit never prints as the limit
        self.assertGreater(float(padbench.figure_text(past)), LIMIT)
        self.assertLessEqual(float(padbench.figure_text(inside)), LIMIT)

    def test_both_signs(self):
        # A model 25% slow and one 25% fast have the same error
        slow, fast = errors_of([1.25, 0.75]).values()
        self.assertAlmostEqual(slow, 25.0, places=9)
        self.assertAlmostEqual(fast, 25.0, places=9)

    def test_both_orders(self):
        bench_support.progress("unequal errors in rising and in falling order")
        rising = [0.5, 3.0, 7.0, 40.0, 90.0]
        self.assertEqual(kit.median(rising), 7.0)
        self.assertEqual(kit.median(list(reversed(rising))), 7.0)
        self.assertEqual(kit.median([40.0, 0.5, 90.0, 7.0, 3.0]), 7.0)

        # The same through table_errors (40, 3, 10, 5 and 90%), measured above and below the kit
        errors = errors_of([0.6, 1.03, 1.1, 1.05, 1.9])
        self.assertAlmostEqual(kit.median(errors.values()), 10.0, places=9)
        errors = errors_of([1.9, 1.05, 1.1, 1.03, 0.6])
        self.assertAlmostEqual(kit.median(errors.values()), 10.0, places=9)

    def test_even_count(self):
        # The mean of the two middle values
        self.assertEqual(kit.median([20.0, 1.0, 30.0, 2.0]), 11.0)
        self.assertEqual(kit.median([5.0, 7.0]), 6.0)
        self.assertEqual(kit.median([9.0]), 9.0)

    def test_empty(self):
        with self.assertRaisesRegex(padbench.BenchError, "no error to take a median of"):
            kit.median([])

    def test_all_tables(self):
        # The pad's figure is the median over all four tables and all loads
        errors = {kind: {1.0: value, 2.0: value + 1.0} for kind, value in
                  zip(kit.TABLES, (1.0, 10.0, 20.0, 30.0))}
        values = kit.all_errors(errors)
        self.assertEqual(len(values), 8)
        self.assertEqual(kit.median(values), 15.5)


if __name__ == "__main__":
    unittest.main()
