"""Kit bench on the sky130 gpiov2 views, and --kit (no sky130 ngspice)"""

import os
import tempfile
import unittest
from unittest import mock

import bench_support
import padkits

kit = bench_support.load_bench("kit")
padbench = bench_support.load_shared()

SG13G2 = padkits.pad_kit("sg13g2_io")
SKY130 = padkits.pad_kit("sky130_fd_io")
SKY130_VIEWS = kit.KIT_VIEWS["sky130_fd_io"]
SKY130_NETLIST = "/opt/pdk/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"
SKY130_LIBRARY = "/opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice"
CELL = "sky130_ef_io__gpiov2_pad_wrapped"
SUBCKT = "sky130_fd_io__top_gpiov2"
STRONG = "sky130_fd_io__top_gpiov2_strong"
STRONG_SLOW = "sky130_fd_io__top_gpiov2_strong_slow"
MODES = "gpiov2_modes.lib"
SG13G2_PAD = "sg13g2_IOPadTriOut16mA"

# The corners of signoff/sky130_fd_io.limits.toml
SKY130_CORNERS = {
    "typ": {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25", "SIGNOFF_VDDIO": "3.3"},
    "min": {"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.6", "SIGNOFF_TEMP": "100", "SIGNOFF_VDDIO": "3.0"},
    "max": {"SIGNOFF_PROCESS": "ff", "SIGNOFF_VDD": "1.95", "SIGNOFF_TEMP": "-40", "SIGNOFF_VDDIO": "3.6"},
}


def sky130_environment_values(corner):
    return dict(SKY130_CORNERS[corner], SIGNOFF_CORNER=corner)


def sky130_environment(folder, corner="typ"):
    header = os.path.join(folder, "header.spi")
    with open(header, "w") as handle:
        handle.write("* signoff's sky130 header, which the bench must not load\n")
    environment = bench_support.signoff_environment(folder, corner)
    environment.update(SKY130_CORNERS[corner])
    environment.update({"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": SKY130_NETLIST, "PDK": "sky130A",
                        "PDK_ROOT": "/opt/pdk"})
    return environment


def decks(environment):
    folder = environment["SIGNOFF_DIR"]
    return sorted(name for name in os.listdir(folder) if name.endswith(".cir")) if os.path.isdir(folder) else []


def mode_points(path, model):
    library = kit.read_liberty(path)
    header = kit.view_header(library, SKY130_VIEWS.supplies)
    tables = kit.arc_tables(library, SKY130_VIEWS.cell(model), **SKY130_VIEWS.arc(model))
    return tables, kit.kit_points(tables, header)


class Conditions(unittest.TestCase):
    """The when condition of an arc, read as a set of pins, each asserted or negated."""

    def test_literals(self):
        read = kit.condition_literals("(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )", "case")
        self.assertEqual(read, frozenset(SKY130_VIEWS.modes[STRONG]))
        self.assertEqual(kit.condition_literals("DM[1]*!SLOW & OE_N'", "case"),
                         frozenset({("DM[1]", True), ("SLOW", False), ("OE_N", False)}))
        self.assertEqual(kit.condition_text(SKY130_VIEWS.modes[STRONG_SLOW]),
                         "!OE_N & DM[2] & DM[1] & !DM[0] & SLOW")

    def test_garbled(self):
        for text, words in (("( !OE_N | SLOW )", "not an AND of pins"),
                            ("( !OE_N & (DM[2] & SLOW) )", "not an AND of pins"),
                            ("( !OE_N & & SLOW )", "not an AND of pins"),
                            ("", "not an AND of pins"),
                            ("( SLOW & DM[1] & !SLOW )", "asserts and negates SLOW")):
            with self.subTest(text=text):
                with self.assertRaisesRegex(padbench.BenchError, words):
                    kit.condition_literals(text, "case line 1")


class ModeArcs(unittest.TestCase):
    """The OUT arc of each model's mode in gpiov2_modes.lib, whose arcs hold unequal tables."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="kit_kits_")

    def tearDown(self):
        self.folder.cleanup()

    def swapped_case(self):
        # Put the slow arc ahead of the strong one
        with open(bench_support.liberty_case(MODES)) as handle:
            text = handle.read()
        strong = text[text.index("      /* strong arc */"):text.index("      /* slow arc */")]
        slow = text[text.index("      /* slow arc */"):text.index("/* end of slow arc */\n") + 22]
        self.assertEqual(text.count(strong + slow), 1)
        path = os.path.join(self.folder.name, MODES)
        with open(path, "w") as handle:
            handle.write(text.replace(strong + slow, slow + strong))
        return path

    def assert_fails(self, old, new, model, words, count=1):
        path = bench_support.edited_case(self.folder.name, MODES, old, new, count)
        with self.assertRaises(padbench.BenchError) as caught:
            mode_points(path, model)
        bench_support.progress(f"refused: {caught.exception}")
        self.assertRegex(str(caught.exception), words)

    def test_both_orders(self):
        bench_support.progress("the strong and the slow arc of gpiov2_modes.lib, in both orders of the file")
        for path in (bench_support.liberty_case(MODES), self.swapped_case()):
            for model, first in ((STRONG, 1.1), (STRONG_SLOW, 2.1)):
                with self.subTest(order=os.path.dirname(path) == self.folder.name, model=model):
                    tables, points = mode_points(path, model)
                    self.assertEqual(tables["cell_rise"]["values"][0][0], first)
                    self.assertEqual(sorted(points["cell_rise"]), [1.0, 10.0])
                    self.assertAlmostEqual(points["cell_rise"][1.0], first, places=12)
                    self.assertAlmostEqual(points["cell_rise"][10.0], first + 0.1, places=12)
                    self.assertAlmostEqual(points["fall_transition"][10.0], first + 0.7, places=12)

    def test_no_arc(self):
        # With SLOW high in the strong arc, both arcs hold SLOW high and none is the strong mode
        self.assert_fails("!SLOW & DM[1]", "SLOW & DM[1]", STRONG,
                          f"^{MODES} cell {CELL} pin PAD has no combinational timing arc of related_pin OUT "
                          r"when !OE_N & DM\[2\] & DM\[1\] & !DM\[0\] & !SLOW$")

    def test_arc_short_of_a_pin(self):
        # A condition that leaves DM[0] out is another set of pins, not the strong mode
        self.assert_fails("& DM[2] & !DM[0] & !OE_N", "& DM[2] & !OE_N", STRONG,
                          "has no combinational timing arc of related_pin OUT when")

    def test_two_arcs(self):
        self.assert_fails("!DM[0] & SLOW )", "!DM[0] & !SLOW )", STRONG,
                          f"^{MODES} cell {CELL} pin PAD has 2 combinational timing arcs of related_pin OUT "
                          r"when !OE_N & DM\[2\] & DM\[1\] & !DM\[0\] & !SLOW, at lines \d+, \d+$")

    def test_arc_without_condition(self):
        # An OUT arc without a condition holds in every mode, beside the mode's own arc
        self.assert_fails('when : "( !OE_N & !DM[2] & DM[1] & DM[0] & !SLOW )";', "", STRONG_SLOW,
                          "has 2 combinational timing arcs of related_pin OUT when")

    def test_garbled_condition(self):
        self.assert_fails("( !OE_N & DM[2] & DM[1] & !DM[0] & SLOW )", "( !OE_N & DM[2] | SLOW )", STRONG,
                          rf"^{MODES} line \d+ gives the condition '\( !OE_N & DM\[2\] \| SLOW \)', "
                          "which is not an AND of pins$")

    def test_no_pin_capacitance(self):
        path = bench_support.edited_case(self.folder.name, MODES, "      capacitance : 1.1;\n", "")
        with self.assertRaisesRegex(padbench.BenchError, f"^{MODES} gives no capacitance of pin PAD of {CELL}$"):
            SKY130_VIEWS.pin_load(kit.read_liberty(path), STRONG)

    def test_unknown_model(self):
        with self.assertRaisesRegex(padbench.BenchError, f"the sky130_fd_io views hold no cell of {SG13G2_PAD}"):
            SKY130_VIEWS.cell(SG13G2_PAD)


class Sky130Views(unittest.TestCase):
    """The kit's wrapped gpiov2 views at typ and min."""

    def test_typ_strong(self):
        bench_support.progress(f"{STRONG} in the kit's typ view")
        path = SKY130_VIEWS.path("typ")
        self.assertEqual(os.path.basename(path), "sky130_ef_io__gpiov2_pad_wrapped_tt_tt_025C_1v80_3v30.lib")
        library = kit.read_liberty(path)
        header = kit.view_header(library, SKY130_VIEWS.supplies)
        self.assertEqual((header["vdd"], header["vddio"], header["temp"]), (1.8, 3.3, 25.0))
        kit.check_corner(header, sky130_environment_values("typ"), library.name)

        # The arc at line 3742 of the file: cell_rise starts at 3.0909335 ns, loads 1.12721 to 551.117 pF
        arc = kit.c2p_arc(library, CELL, "PAD", "OUT", SKY130_VIEWS.modes[STRONG])
        self.assertEqual(arc.line, 3742)
        tables = kit.arc_tables(library, CELL, **SKY130_VIEWS.arc(STRONG))
        self.assertEqual(tables["cell_rise"]["values"][0][0], 3.0909335)
        self.assertEqual(tables["fall_transition"]["values"][6][6], 17.874388)
        self.assertEqual(tables["cell_rise"]["loads"][0], 1.12721)
        self.assertEqual(tables["cell_rise"]["loads"][-1], 551.117)

        # 20% to 80% of a 100 ps edge is 60 ps, a fifth of the way from 0.01 to 0.26 ns
        self.assertAlmostEqual(kit.stimulus_transition(header, "rise"), 0.06, places=12)
        points = kit.kit_points(tables, header)
        self.assertAlmostEqual(points["cell_rise"][1.12721], 3.0909335 + 0.2 * (3.1930827 - 3.0909335),
                               places=9)

    def test_typ_slow(self):
        tables, _ = mode_points(SKY130_VIEWS.path("typ"), STRONG_SLOW)
        self.assertEqual(tables["cell_rise"]["values"][0][0], 3.0619747)
        self.assertEqual(tables["cell_rise"]["values"][0][6], 86.613909)

    def test_min(self):
        library = kit.read_liberty(SKY130_VIEWS.path("min"))
        header = kit.view_header(library, SKY130_VIEWS.supplies)
        self.assertEqual((header["vdd"], header["vddio"], header["temp"]), (1.6, 3.0, 100.0))
        for model in SKY130_VIEWS.modes:
            with self.subTest(model=model):
                points = kit.kit_points(kit.arc_tables(library, CELL, **SKY130_VIEWS.arc(model)), header)
                self.assertEqual(sum(len(values) for values in points.values()), 28)

    def test_pin_load(self):
        for column, expected in (("typ", 1.117215), ("min", 1.163007)):
            with self.subTest(column=column):
                library = kit.read_liberty(SKY130_VIEWS.path(column))
                self.assertAlmostEqual(SKY130_VIEWS.pin_load(library, STRONG), expected, places=9)
        library = kit.read_liberty(bench_support.liberty_case(MODES))
        self.assertAlmostEqual(SKY130_VIEWS.pin_load(library, STRONG_SLOW), 1.1, places=12)
        library = kit.read_liberty(kit.view_path("typ"))
        self.assertEqual(kit.KIT_VIEWS["sg13g2_io"].pin_load(library, SG13G2_PAD), 0.0)

    def test_no_max(self):
        self.assertIsNone(SKY130_VIEWS.path("max"))
        self.assertIsNotNone(kit.view_path("max"))

    def test_supplies(self):
        # The sg13g2 supply names are not in the sky130 view
        library = kit.read_liberty(SKY130_VIEWS.path("typ"))
        with self.assertRaisesRegex(padbench.BenchError, "gives no voltage_map of vdd$"):
            kit.view_header(library)


class Decks(unittest.TestCase):
    """Transistor decks of both kits, as text."""

    environment = dict(sky130_environment_values("typ"), SIGNOFF_HEADER="/signoff/sky130_header.spi",
                       SIGNOFF_NETLIST="/signoff/sky130_fd_io.spice", SIGNOFF_DIR="/run")

    def sky130_deck(self, model, stop=251e-9, load=551.117, pin_load=0.0):
        subckt = padbench.kit_subckt(SKY130_NETLIST, SUBCKT)
        return kit.transistor_deck(model, subckt, self.environment, None, load, "rise", stop, "out.txt",
                                   SKY130, pin_load).splitlines()

    def instance_nets(self, lines):
        subckt = padbench.kit_subckt(SKY130_NETLIST, SUBCKT)
        instance = [line for line in lines if line.startswith("Xpad ")]
        self.assertEqual(len(instance), 1)
        words = instance[0].split()
        self.assertEqual(words[-1], SUBCKT)
        return dict(zip(subckt["ports"], words[1:-1]))

    def test_sky130_strong(self):
        bench_support.progress(f"{STRONG} transistor deck at typ into 551.117 pF")
        lines = self.sky130_deck(STRONG)
        self.assertEqual(lines[0], f"kit bench: {STRONG} typ, transistor pad, rising edge into 551.117 pF")
        self.assertIn(f".lib \"{SKY130_LIBRARY}\" tt", lines)
        self.assertIn(".temp 25", lines)
        self.assertIn(".include \"/signoff/sky130_fd_io.spice\"", lines)
        self.assertFalse([line for line in lines if "sky130_header" in line or "diodes" in line])
        self.assertIn("Vvss vss 0 0", lines)
        self.assertIn("Vvdd vdd 0 1.8", lines)
        self.assertIn("Viovdd iovdd 0 3.3", lines)
        self.assertIn("Vc2p c2p 0 pwl(0 0 1e-09 0 1.1e-09 1.8)", lines)
        self.assertIn("Cload pad 0 551.117p", lines)

        nets = self.instance_nets(lines)
        self.assertEqual((nets["out"], nets["oe_n"], nets["slow"], nets["pad"]), ("c2p", "vss", "vss", "pad"))
        self.assertEqual((nets["dm[2]"], nets["dm[1]"], nets["dm[0]"]), ("vdd", "vdd", "vss"))

    def test_sky130_pin_load(self):
        # The view's 1.12721 pF less the PAD pin's 1.117215 pF is the 0.01 pF of its power tables
        lines = self.sky130_deck(STRONG, 11e-9, 1.12721, 1.117215)
        self.assertIn("Cload pad 0 0.009995p", lines)
        self.assertEqual(lines[0], f"kit bench: {STRONG} typ, transistor pad, rising edge into 1.12721 pF")
        self.assertAlmostEqual(kit.external_load(1.117216, 1.117215), 1e-6, places=12)
        for load in (1.117215, 1.117214):
            with self.subTest(load=load):
                with self.assertRaisesRegex(padbench.BenchError, "does not exceed the pad pin's own 1.11722 pF"):
                    self.sky130_deck(STRONG, 11e-9, load, 1.117215)

    def test_sky130_slow(self):
        nets = self.instance_nets(self.sky130_deck(STRONG_SLOW))
        self.assertEqual((nets["oe_n"], nets["slow"]), ("vss", "vdd"))

    def test_sky130_budget(self):
        # 251 ns at the largest step of 20 ps is 12,550 points (12,551 as the division rounds),
        # and the 3,000 points of the edge come on top
        lines = self.sky130_deck(STRONG)
        self.assertIn("tran 5e-12 2.51e-07 0 2e-11", lines)
        self.assertIn(f"let limit = {12551 + 3000}", lines)
        self.assertIn(f"let limit = {550 + 3000}", self.sky130_deck(STRONG, 11e-9))
        # The longest run of the min view, _strong_slow rising into 551.163 pF
        self.assertEqual(kit.run_budget(513.41e-9), 25671 + 3000)

    def test_sky130_diodes_refused(self):
        subckt = padbench.kit_subckt(SKY130_NETLIST, SUBCKT)
        with self.assertRaisesRegex(padbench.BenchError, "sky130_fd_io takes no diode copy"):
            kit.transistor_deck(STRONG, subckt, self.environment, "/run/kit_diodes.lib", 1.0, "rise", 10e-9,
                                "out.txt", SKY130)

    def test_sg13g2_unchanged(self):
        bench_support.progress(f"{SG13G2_PAD} transistor deck, by default and with the sg13g2_io kit")
        environment = {"SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDIO": "3.3",
                       "SIGNOFF_HEADER": "/signoff/header.spi", "SIGNOFF_NETLIST": "/signoff/netlist.spi"}
        subckt = padbench.kit_subckt(bench_support.KIT_NETLIST, SG13G2_PAD)
        default = kit.transistor_deck(SG13G2_PAD, subckt, environment, "/run/kit_diodes.lib", 10.0, "fall",
                                      11e-9, "out.txt")
        self.assertEqual(default, kit.transistor_deck(SG13G2_PAD, subckt, environment, "/run/kit_diodes.lib",
                                                      10.0, "fall", 11e-9, "out.txt", SG13G2))
        lines = default.splitlines()
        self.assertEqual(lines[:4], [f"kit bench: {SG13G2_PAD} typ, transistor pad, falling edge into 10 pF",
                                     ".include \"/run/kit_diodes.lib\"", ".include \"/signoff/header.spi\"",
                                     ".include \"/signoff/netlist.spi\""])
        self.assertIn(".global sub!", lines)
        start = lines.index("* stimulus, with c2p_en at VDD and p2c on its own net")
        self.assertEqual(lines[start + 1:start + 6], [
            "Vc2p c2p 0 pwl(0 1.2 1e-09 1.2 1.1e-09 0)", "", "* pad and load",
            f"Xpad vss vdd iovss iovdd c2p vdd pad {SG13G2_PAD}", "Cload pad 0 10p"])
        self.assertIn(f"let limit = {550 + 6 * 500}", lines)
        self.assertEqual(kit.ROUNDS, SG13G2.rounds)


class Command(unittest.TestCase):
    """The bench as signoff runs it, stopped before any ngspice run."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="kit_kits_")

    def tearDown(self):
        self.folder.cleanup()

    def test_no_kit(self):
        bench_support.progress("--kit nokit")
        environment = bench_support.signoff_environment(self.folder.name)
        result = bench_support.run_bench(bench_support.SAMPLE, SG13G2_PAD, environment, bench_support.KIT,
                                         ["--kit", "nokit"])
        bench_support.assert_bench_fails(self, result, "kit", "no kit nokit: the benches know sg13g2_io and "
                                                               "sky130_fd_io", "median")
        self.assertNotIn("present", result.stdout)
        self.assertEqual(decks(environment), [])

    def test_pad_of_other_kit(self):
        bench_support.progress(f"--kit sky130_fd_io with {SG13G2_PAD} at typ")
        environment = sky130_environment(self.folder.name)
        result = bench_support.run_bench(bench_support.SAMPLE, SG13G2_PAD, environment, bench_support.KIT,
                                         ["--kit", "sky130_fd_io"])
        bench_support.assert_bench_fails(self, result, "kit", f"sky130_fd_io has no pad {SG13G2_PAD}", "median")
        self.assertEqual(decks(environment), [])

    def test_max(self):
        # The bench reads no model at max, so the sample file stands in for the sky130 one
        bench_support.progress(f"--kit sky130_fd_io at max with {STRONG} and {STRONG_SLOW}")
        environment = sky130_environment(self.folder.name, "max")
        result = bench_support.run_bench(bench_support.SAMPLE, f"{STRONG} {STRONG_SLOW}", environment,
                                         bench_support.KIT, ["--kit", "sky130_fd_io"])
        self.assertEqual(result.returncode, 0, msg=result.stderr)
        self.assertEqual(result.stderr, "")
        bench_support.progress(result.stdout.splitlines()[0])
        self.assertIn("kit max: sky130_fd_io ships no Liberty view of the gpiov2 pad at the max corner "
                      "(ff, VCCD 1.95 V, VDDIO 3.6 V, -40 C)", result.stdout)
        self.assertFalse([line for line in result.stdout.splitlines() if " = " in line], msg=result.stdout)
        self.assertEqual(decks(environment), [])

    def test_max_pad_of_other_kit(self):
        environment = sky130_environment(self.folder.name, "max")
        result = bench_support.run_bench(bench_support.SAMPLE, f"{STRONG} {SG13G2_PAD}", environment,
                                         bench_support.KIT, ["--kit", "sky130_fd_io"])
        bench_support.assert_bench_fails(self, result, "kit", f"sky130_fd_io has no pad {SG13G2_PAD}", "median")

    def test_sky130_view_of_other_corner(self):
        # The typ view named at min fails before any run
        environment = sky130_environment(self.folder.name, "min")
        result = bench_support.run_bench(bench_support.SAMPLE, STRONG, environment, bench_support.KIT,
                                         ["--kit", "sky130_fd_io", "--liberty", SKY130_VIEWS.path("typ")])
        bench_support.assert_bench_fails(self, result, "kit", "is characterized at VDD 1.8 V, and the min "
                                                               "corner runs at 1.6 V", "median")
        self.assertEqual(decks(environment), [])


if __name__ == "__main__":
    unittest.main()


class Workers(unittest.TestCase):
    def measure(self, workers):
        # Each run returns its own load as the waveform, so a mix-up of loads or edges shows
        stops = {(edge, load): 100e-9 for edge in ("rise", "fall") for load in (1.0, 15.0, 550.0)}
        environment = sky130_environment_values("typ")
        with mock.patch.object(kit, "play_transistor",
                                        side_effect=lambda pad, subckt, environment, diodes, load, edge, stop,
                                        kit_=None, pin_load=0.0: ([0.0, stop], [load, edge])), \
                mock.patch.object(kit, "measure_edge",
                                           side_effect=lambda waveform, edge, header, vddio, where:
                                           {"delay": waveform[1][0], "edge": waveform[1][1]}), \
                mock.patch("sys.stdout"):
            return kit.measure_transistor(STRONG, {"ports": []}, environment, None, {}, stops, SKY130,
                                          0.0, workers)

    def test_side_by_side_same_figures(self):
        bench_support.progress("transistor runs of the kit bench with one worker and with three")
        one, three = self.measure(1), self.measure(3)
        self.assertEqual(one, three)
        self.assertEqual(one[("fall", 550.0)], {"delay": 550.0, "edge": "fall"})
        self.assertEqual(one[("rise", 1.0)], {"delay": 1.0, "edge": "rise"})

    def test_workers_refused(self):
        bench_support.progress("command with --workers 0")
        with tempfile.TemporaryDirectory(prefix="kit_workers_") as folder:
            environment = sky130_environment(folder)
            result = bench_support.run_bench(bench_support.SAMPLE, STRONG, environment, bench_support.KIT,
                                             ["--kit", "sky130_fd_io", "--workers", "0"])
        bench_support.assert_bench_fails(self, result, "kit", "--workers is 0, not 1 or more", "median")
