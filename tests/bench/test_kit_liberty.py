"""Liberty reader of the kit bench, and the same cases through the report's Tcl reader (no ngspice)"""

import os
import re
import shutil
import subprocess
import tempfile
import unittest

import bench_support

kit = bench_support.load_bench("kit")
padbench = bench_support.load_shared()

GRID = "arc_grid.lib"
GRID_CELL = "kit_grid_pad"
PADS = ["sg13g2_IOPad" + name for name in (
    "Out4mA", "Out16mA", "Out30mA", "TriOut4mA", "TriOut16mA", "TriOut30mA",
    "InOut4mA", "InOut16mA", "InOut30mA")]
SHARED_CASES = ("pad_pins.lib", "pad_quoted.lib", GRID, "rc_driver.lib")

# Runs ::sovita::flow::libertyCapacitance on triples of folder, column and cell
TCL_READER = """
lappend auto_path [file join [lindex $argv 0] lib]
package require sovita::flow
foreach {folder column cell} [lrange $argv 1 end] {
    if {[catch {::sovita::flow::libertyCapacitance $cell $column $folder} result]} {
        puts [list error $result]
    } else {
        puts [list value [format %.12g $result]]
    }
}
"""


def grid_tables():
    library = kit.read_liberty(bench_support.liberty_case(GRID))
    return library, kit.view_header(library), kit.arc_tables(library, GRID_CELL)


class Grid(unittest.TestCase):
    """The made-up arc of arc_grid.lib, whose entries all differ."""

    def test_off_grid(self):
        bench_support.progress("cell_rise of arc_grid.lib off the grid in both axes")
        _, _, tables = grid_tables()
        table = tables["cell_rise"]
        self.assertEqual(table["transitions"], [0.05, 0.2, 0.4])
        self.assertEqual(table["loads"], [1.0, 3.0, 6.0, 10.0])

        # Halfway in the first interval of both: rows 1.10 and 1.225 at 2 pF, then 1.1625
        self.assertAlmostEqual(kit.interpolate(table, 0.125, 2.0), 1.1625, places=12)

        # Last interval of both, three quarters along: rows 2.15 and 2.8875 at 9 pF
        self.assertAlmostEqual(kit.interpolate(table, 0.35, 9.0), 2.703125, places=12)

        # On the grid, at its far corner and at an inner point
        self.assertAlmostEqual(kit.interpolate(table, 0.4, 10.0), 3.10, places=12)
        self.assertAlmostEqual(kit.interpolate(table, 0.2, 3.0), 1.35, places=12)

    def test_outside(self):
        _, _, tables = grid_tables()
        for transition, load in ((0.5, 3.0), (0.01, 3.0), (0.2, 12.0), (0.2, 0.5)):
            with self.subTest(transition=transition, load=load):
                with self.assertRaisesRegex(padbench.BenchError, "lies outside its index"):
                    kit.interpolate(tables["cell_rise"], transition, load)

    def test_thresholds_and_points(self):
        bench_support.progress("arc_grid.lib at the stimulus: 120 ps rising (20/80, derate 0.5), 80 ps falling")
        _, header, tables = grid_tables()
        self.assertAlmostEqual(kit.stimulus_transition(header, "rise"), 0.12, places=12)
        self.assertAlmostEqual(kit.stimulus_transition(header, "fall"), 0.08, places=12)
        points = kit.kit_points(tables, header)
        self.assertEqual(sorted(points), sorted(kit.TABLES))

        # cell_rise at 0.12 ns, 7/15 of the way from 0.05 to 0.2: 1.00 + 0.10 * 7 / 15 at 1 pF
        self.assertAlmostEqual(points["cell_rise"][1.0], 1.0 + 0.1 * 7 / 15, places=12)
        # cell_fall at 0.08 ns, 1/5 of the way: 1.70 + 0.25 / 5 at 10 pF
        self.assertAlmostEqual(points["cell_fall"][10.0], 1.75, places=12)
        # rise_transition has its own index_1 (0.05, 0.25, 0.4): 0.30 + 0.02 * 0.35 at 1 pF
        self.assertAlmostEqual(points["rise_transition"][1.0], 0.307, places=12)

    def test_enable_arc_passed_over(self):
        # The c2p_en arc and the internal_power group on c2p hold 5 to 10 ns
        _, _, tables = grid_tables()
        self.assertEqual(tables["cell_rise"]["values"][0][0], 1.0)
        self.assertEqual(tables["fall_transition"]["values"][2][3], 1.7)

    def test_kit_views(self):
        bench_support.progress("the kit's three views: units, thresholds and the arcs of the nine pads")
        for column in kit.LIBERTY_VIEWS:
            library = kit.read_liberty(kit.view_path(column))
            header = kit.view_header(library)
            self.assertAlmostEqual(kit.stimulus_transition(header, "rise"), 0.08, places=12)
            for pad in PADS:
                points = kit.kit_points(kit.arc_tables(library, pad), header)
                self.assertEqual(sum(len(values) for values in points.values()), 24, msg=f"{pad} {column}")

        # The figure of the task: Out4mA at typ into 10 pF, 5.4 ns delay and 9.2 ns transition
        library = kit.read_liberty(kit.view_path("typ"))
        points = kit.kit_points(kit.arc_tables(library, "sg13g2_IOPadOut4mA"), kit.view_header(library))
        self.assertAlmostEqual(points["cell_rise"][10.0], 5.40, delta=0.01)
        self.assertAlmostEqual(points["rise_transition"][10.0], 9.18, delta=0.01)


class Failures(unittest.TestCase):
    """Each broken view fails with a BenchError that names what is wrong."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="kit_liberty_")

    def tearDown(self):
        self.folder.cleanup()

    def read(self, path):
        library = kit.read_liberty(path)
        return kit.kit_points(kit.arc_tables(library, GRID_CELL), kit.view_header(library))

    def assert_fails(self, old, new, words, count=1):
        path = bench_support.edited_case(self.folder.name, GRID, old, new, count)
        with self.assertRaises(padbench.BenchError) as caught:
            self.read(path)
        bench_support.progress(f"refused: {caught.exception}")
        self.assertRegex(str(caught.exception), words)

    def test_no_c2p_arc(self):
        with open(bench_support.liberty_case(GRID)) as handle:
            text = handle.read()
        arc = text[text.index("/* c2p arc */"):text.index("/* end of c2p arc */")]
        self.assert_fails(arc, "", "kit_grid_pad pin pad has no combinational timing arc of related_pin c2p")

    def test_garbled_values(self):
        self.assert_fails('"1.10, 1.35, 1.70, 2.30"', '"1.10, 1.35, 1.7O, 2.30"',
                          r"line 7\d, cell kit_grid_pad cell_rise values row 2, entry 3 is '1.7O', not a number")
        self.assert_fails('"1.10, 1.35, 1.70, 2.30"', '"1.10, 1.35, 1.70"',
                          "cell_rise values row 2 holds 3 entries for 4 loads")
        self.assert_fails('"1.40, 1.75, 2.25, 3.10" \\', '\\', "cell_rise gives 2 rows of values for 3 input")

    def test_missing_file(self):
        path = os.path.join(self.folder.name, "sg13g2_io_typ_1p2V_3p3V_25C.lib")
        with self.assertRaisesRegex(padbench.BenchError, f"Liberty view {re.escape(path)} does not exist"):
            kit.read_liberty(path)

    def test_missing_threshold(self):
        for name in kit.THRESHOLDS + (kit.DERATE,):
            with self.subTest(name=name):
                self.assert_fails(f"  {name} :", f"  no_{name} :", f"arc_grid.lib gives no {name}$")

    def test_other_refusals(self):
        self.assert_fails("timing_sense : positive_unate;\n        timing_type : combinational;",
                          "timing_sense : negative_unate;\n        timing_type : combinational;",
                          "gives timing_sense negative_unate, not positive_unate")
        self.assert_fails('time_unit : "1ns";', 'time_unit : "1ps";', "gives the time_unit 1ps")
        self.assert_fails("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);",
                          r"capacitive_load_unit \(1, ff\), and only \(1, pf\)")
        self.assert_fails("slew_derate_from_library : 0.5;", "slew_derate_from_library : 1.5;",
                          "slew_derate_from_library = 1.5, not inside")
        self.assert_fails("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                          "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;",
                          "not input_net_transition and total_output_net_capacitance")
        self.assert_fails('related_pin : "c2p_en";\n        timing_sense : positive_unate;\n'
                          '        timing_type : three_state_enable;',
                          'related_pin : "c2p";\n        timing_sense : positive_unate;\n'
                          '        timing_type : combinational;',
                          "2 combinational timing arcs of related_pin c2p")
        self.assert_fails("      /* end of c2p arc */\n    }", "", "the group library opened at line 8 is not closed")

    def test_enable_arc_not_read(self):
        # An enable arc that turns combinational on c2p_en is still not the c2p arc
        path = bench_support.edited_case(self.folder.name, GRID, "timing_type : three_state_enable;",
                                         "timing_type : combinational;")
        self.assertAlmostEqual(self.read(path)["cell_fall"][10.0], 1.75, places=12)


class SharedWithTcl(unittest.TestCase):
    """The pad capacitance of the same views through both readers: the same figure, or the same refusal."""

    def setUp(self):
        self.libraries = {}

    def tcl(self, requests):
        with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
            handle.write(TCL_READER)
        try:
            arguments = ["tclsh", handle.name, bench_support.ROOT]
            for folder, column, cell in requests:
                arguments += [folder, column, cell]
            result = subprocess.run(arguments, capture_output=True, text=True)
        finally:
            os.remove(handle.name)
        self.assertEqual(result.returncode, 0, msg=result.stderr)
        lines = result.stdout.strip().splitlines()
        self.assertEqual(len(lines), len(requests), msg=result.stdout)
        return [line.split(" ", 1) for line in lines]

    def python(self, path, cell):
        if path not in self.libraries:
            self.libraries[path] = kit.read_liberty(path)
        try:
            return ["value", kit.pad_capacitance(self.libraries[path], cell)]
        except padbench.BenchError as error:
            return ["error", str(error)]

    def compare(self, requests, paths):
        answers = self.tcl(requests)
        found = 0
        for (folder, column, cell), path, (kind, text) in zip(requests, paths, answers):
            with self.subTest(view=os.path.basename(path), cell=cell):
                expected = self.python(path, cell)
                if kind == "value":
                    self.assertEqual(expected[0], "value", msg=f"Tcl reads {text}, Python {expected[1]}")
                    self.assertAlmostEqual(expected[1], float(text), delta=1e-9 * float(text))
                    found += 1
                else:
                    message = text[1:-1] if text.startswith("{") else text
                    self.assertEqual(expected, ["error", message])
        return found

    def test_cases(self):
        bench_support.progress(f"pad capacitance of {', '.join(SHARED_CASES)} through both readers")
        with tempfile.TemporaryDirectory(prefix="kit_shared_") as folder:
            requests, paths = [], []
            for case in SHARED_CASES:
                # The Tcl reader finds a view by the kit's file name of the column
                view = os.path.join(folder, case.replace(".lib", ""), kit.LIBERTY_VIEWS["typ"])
                os.makedirs(os.path.dirname(view))
                shutil.copyfile(bench_support.liberty_case(case), view)
                cells = [group.args[0] for group in kit.read_liberty(view).children("cell")]
                for cell in dict.fromkeys(cells + PADS + ["no_such_cell"]):
                    requests.append((os.path.dirname(view), "typ", cell))
                    paths.append(view)
            found = self.compare(requests, paths)
        bench_support.progress(f"{len(requests)} cells, {found} with a pad capacitance")
        self.assertEqual(found, 4)

    def test_kit_views(self):
        bench_support.progress("pad capacitance of every cell of the kit's three views through both readers")
        requests, paths = [], []
        for column in kit.LIBERTY_VIEWS:
            path = kit.view_path(column)
            self.libraries[path] = kit.read_liberty(path)
            cells = [group.args[0] for group in self.libraries[path].children("cell")]
            for cell in cells + ["no_such_cell"]:
                requests.append(("", column, cell))
                paths.append(path)
        found = self.compare(requests, paths)
        bench_support.progress(f"{len(requests)} cells, {found} with a pad capacitance")
        self.assertGreaterEqual(found, 18)


if __name__ == "__main__":
    unittest.main()
