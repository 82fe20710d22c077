"""Playback bench with the sky130_fd_io kit (deck text and reading only, no sky130 run)"""

import contextlib
import io
import os
import re
import tempfile
import unittest
from unittest import mock

import bench_support
import padkits

playback = bench_support.load_bench("playback")
padbench = bench_support.load_shared()

SKY130 = padkits.pad_kit("sky130_fd_io")
SG13G2 = padkits.pad_kit("sg13g2_io")
SKY130_NETLIST = "/opt/pdk/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"
STRONG = "sky130_fd_io__top_gpiov2_strong"
STRONG_SLOW = "sky130_fd_io__top_gpiov2_strong_slow"
CELL = "sky130_fd_io__top_gpiov2"
SG13G2_PAD = "sg13g2_IOPadTriOut16mA"

# The min column of the sky130 models
ENVIRONMENT = {
    "SIGNOFF_CORNER": "min",
    "SIGNOFF_PROCESS": "ss",
    "SIGNOFF_VDD": "1.6",
    "SIGNOFF_TEMP": "100",
    "SIGNOFF_VDDIO": "3.0",
    "SIGNOFF_HEADER": "/somewhere/sky130_header.spi",
    "SIGNOFF_NETLIST": "/somewhere/netlist.spi",
}
SG13G2_ENVIRONMENT = {
    "SIGNOFF_CORNER": "typ",
    "SIGNOFF_VDD": "1.2",
    "SIGNOFF_VDDIO": "3.3",
    "SIGNOFF_HEADER": "/somewhere/header.spi",
    "SIGNOFF_NETLIST": "/somewhere/netlist.spi",
}


def gpiov2():
    return padbench.kit_subckt(SKY130_NETLIST, CELL)


def sky130_deck(pad=STRONG, load="gnd50", edge="rise", subckt=None):
    return playback.transistor_deck(pad, subckt or gpiov2(), ENVIRONMENT, None, load, edge, "out.txt",
                                    kit=SKY130)


def pad_nets(lines, subckt):
    found = [line for line in lines if line.split()[:1] == ["Xpad"]]
    if len(found) != 1:
        raise AssertionError(f"{len(found)} lines start with Xpad")
    words = found[0].split()
    if len(words) != len(subckt["ports"]) + 2:
        raise AssertionError(f"Xpad has {len(words) - 2} nets for {len(subckt['ports'])} ports")
    return dict(zip(subckt["ports"], words[1:-1])), words[-1]


def control(lines):
    return lines[lines.index(".control"):lines.index(".endc")]


class Sky130TransistorDeck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        bench_support.progress(f"{CELL} ports from the sky130_fd_io netlist")
        cls.subckt = gpiov2()

    def test_models_and_includes(self):
        bench_support.progress("sky130 transistor deck at min: library, temperature and includes")
        lines = sky130_deck(subckt=self.subckt).splitlines()
        library = padbench.kit_file("sky130A/libs.tech/ngspice/sky130.lib.spice")
        self.assertTrue(lines[0].startswith(f"playback bench: {STRONG} min, transistor pad"))
        self.assertEqual([line for line in lines if line.lower().startswith(".lib")],
                         [f'.lib "{library}" ss'])
        self.assertIn(".temp 100", lines)
        self.assertEqual([line for line in lines if line.lower().startswith(".include")],
                         ['.include "/somewhere/netlist.spi"'])

        # No diode copy, no signoff header and no sub! tie
        text = "\n".join(lines)
        for absent in ("diodes", "/somewhere/sky130_header.spi", "sub!"):
            self.assertNotIn(absent, text)
        self.assertEqual(lines[-1], ".end")

    def test_supplies(self):
        lines = sky130_deck(subckt=self.subckt).splitlines()
        for line in ("Vvss vss 0 0", "Vvdd vdd 0 1.6", "Viovss iovss 0 0", "Viovdd iovdd 0 3"):
            self.assertIn(line, lines)

    def test_pad_instance(self):
        bench_support.progress("gpiov2 instance of both models: OE_N, SLOW, OUT, IN and PAD")
        for pad, slow in ((STRONG, "vss"), (STRONG_SLOW, "vdd")):
            with self.subTest(pad=pad):
                lines = sky130_deck(pad, subckt=self.subckt).splitlines()
                nets, cell = pad_nets(lines, self.subckt)
                self.assertEqual(cell, CELL)
                self.assertEqual(nets["oe_n"], "vss")
                self.assertEqual(nets["slow"], slow)
                self.assertEqual(nets["out"], "c2p")
                self.assertEqual(nets["pad"], "pad")
                self.assertEqual(nets["dm[2]"] + nets["dm[1]"] + nets["dm[0]"], "vddvddvss")

                # OUT is driven, IN is left open
                self.assertEqual(sum(line.split().count("p2c") for line in lines), 1)
                self.assertTrue([line for line in lines if line.startswith("Vc2p c2p 0 pwl(")])

    def test_stimulus_swings_vdd(self):
        lines = sky130_deck(edge="fall", subckt=self.subckt).splitlines()
        self.assertIn("Vc2p c2p 0 pwl(0 1.6 1e-09 1.6 1.1e-09 0)", lines)

    def test_transient_and_budget(self):
        bench_support.progress("sky130 transient to 251 ns with 40 rounds of 500 points")
        lines = control(sky130_deck(load="cap10p", subckt=self.subckt).splitlines())
        for line in ("set num_threads=1", "optran 1 1 1 0 10u 0", "stop after 500",
                     "tran 5e-12 2.51e-07 0 2e-11", "let limit = 20000", "while rounds < 41",
                     "wrdata out.txt v(pad)"):
            self.assertIn(line, lines)
        self.assertNotIn("tran 5e-12 1.1e-08 0 2e-11", lines)

    def test_pin_behind_package(self):
        pin = {"name": "1", "signal": "gpiov2_strong", "R_pin": 0.1, "L_pin": 1e-9, "C_pin": 1e-12}
        lines = playback.transistor_deck(STRONG, self.subckt, ENVIRONMENT, None, "gnd50", "rise", "out.txt",
                                         pin=pin, kit=SKY130).splitlines()
        nets, _ = pad_nets(lines, self.subckt)
        self.assertEqual(nets["pad"], "die")
        self.assertIn("Rload pin 0 50", lines)
        self.assertIn("wrdata out.txt v(pin)", lines)

    def test_diode_copy_refused(self):
        with self.assertRaisesRegex(padbench.BenchError, "sky130_fd_io takes no diode copy"):
            playback.transistor_deck(STRONG, self.subckt, ENVIRONMENT, "/run/diodes.lib", "gnd50", "rise",
                                     "out.txt", kit=SKY130)

    def test_unknown_pad(self):
        bench_support.progress("sky130 deck of a pad that the kit does not know")
        with self.assertRaisesRegex(padbench.BenchError, f"sky130_fd_io has no pad {SG13G2_PAD}"):
            sky130_deck(SG13G2_PAD, subckt=self.subckt)

    def test_port_missing_from_the_kit(self):
        # A netlist port that the kit does not tie must fail, not float
        subckt = dict(self.subckt, ports=self.subckt["ports"] + ["vtrip_sel_h"])
        with self.assertRaisesRegex(padbench.BenchError, "ports the bench does not know: vtrip_sel_h"):
            sky130_deck(subckt=subckt)


class Sg13g2Unchanged(unittest.TestCase):
    def test_default_kit_deck(self):
        bench_support.progress("sg13g2 transistor deck with and without the kit named")
        subckt = padbench.kit_subckt(bench_support.KIT_NETLIST, SG13G2_PAD)
        for load in playback.LOADS:
            for edge in playback.EDGES:
                with self.subTest(load=load, edge=edge):
                    default = playback.transistor_deck(SG13G2_PAD, subckt, SG13G2_ENVIRONMENT, "/run/diodes.lib",
                                                       load, edge, "out.txt")
                    named = playback.transistor_deck(SG13G2_PAD, subckt, SG13G2_ENVIRONMENT, "/run/diodes.lib",
                                                     load, edge, "out.txt", kit=SG13G2)
                    self.assertEqual(default, named)
        lines = control(default.splitlines())
        self.assertIn("tran 5e-12 1.1e-08 0 2e-11", lines)
        self.assertIn("let limit = 3000", lines)
        self.assertIn('.include "/run/diodes.lib"', default.splitlines())

    def test_stop(self):
        self.assertEqual(playback.STOP, 11e-9)
        self.assertEqual(playback.ROUNDS, 6)
        self.assertEqual((SG13G2.stop, SKY130.stop), (11e-9, 251e-9))

    def test_sky130_pad_unknown_to_sg13g2_netlist(self):
        # sg13g2 knows every name, so the miss shows where the netlist is read
        with self.assertRaisesRegex(padbench.BenchError, f"no .subckt {STRONG}"):
            padbench.kit_subckt(bench_support.KIT_NETLIST, SG13G2.cell(STRONG))


class BehaviourStop(unittest.TestCase):
    def deck(self, kit):
        with tempfile.TemporaryDirectory() as folder:
            model = bench_support.standin_model(folder, "stand_typ")
            return playback.behaviour_deck("title", model, "Xmodel pad iovdd iovss stand_typ rise=1 delay=1.05e-09",
                                           SG13G2_ENVIRONMENT, "gnd50", "out.txt", kit=kit)

    def test_stop_follows_kit(self):
        bench_support.progress("behavioural deck of the stand-in model under both kits")
        for kit, tran, limit in ((SKY130, "tran 5e-12 2.51e-07 0 2e-11", 20003),
                                 (SG13G2, "tran 5e-12 1.1e-08 0 2e-11", 3003),
                                 (None, "tran 5e-12 1.1e-08 0 2e-11", 3003)):
            with self.subTest(kit=kit and kit.name):
                deck, vertices, given = self.deck(kit)
                lines = deck.splitlines()
                self.assertEqual((vertices, given), (3, limit))
                self.assertIn(tran, lines)
                self.assertIn(f"let limit = {limit}", lines)
                self.assertIn(f"if reached < {'2.51e-07' if kit is SKY130 else '1.1e-08'} * 0.999999", lines)


class ReadingStop(bench_support.RunFolderTest):
    """run_waveform with ngspice replaced by a written data file."""

    def run_with_data(self, kit, end):
        calls = []

        def fake_run(folder, stem, text, outputs, spiceinit):
            calls.append(spiceinit)
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(folder, outputs[0]), "w") as handle:
                handle.write("time v(pad)\n0 0\n1e-09 0\n")
                handle.write(f"{end:.9g} 1.5\n")
            return ""

        with mock.patch.object(playback, "run_deck", side_effect=fake_run):
            waveform = playback.run_waveform(self.environment["SIGNOFF_DIR"], "stem", "deck", kit=kit)
        return waveform, calls

    def test_kit_stop_and_start_up_file(self):
        bench_support.progress("data files ending at 11 ns and 251 ns read under both kits")
        waveform, calls = self.run_with_data(SKY130, 251e-9)
        self.assertEqual(waveform[0][-1], 251e-9)
        self.assertEqual(calls, ["sky130A/libs.tech/ngspice/spinit"])

        waveform, calls = self.run_with_data(SG13G2, 11e-9)
        self.assertEqual(waveform[0][-1], 11e-9)
        self.assertEqual(calls, ["ihp-sg13g2/libs.tech/ngspice/.spiceinit"])

        # A run cut at sg13g2's stop is short for sky130, a longer one is good for both
        with self.assertRaisesRegex(padbench.BenchError, "ends at 1.1e-08 s, before 2.51e-07 s"):
            self.run_with_data(SKY130, 11e-9)
        with self.assertRaisesRegex(padbench.BenchError, "ends at 2.5099e-07 s, before 2.51e-07 s"):
            self.run_with_data(SKY130, 250.99e-9)
        self.run_with_data(SG13G2, 251e-9)


class Context(bench_support.RunFolderTest):
    def test_diode_copy_only_for_sg13g2(self):
        bench_support.progress("bench context of both kits")
        environment = dict(self.environment, SIGNOFF_CORNER="typ")
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            context = playback.bench_context("x.ibs", environment, bench_support.ROOT, "sovita", SKY130)
        self.assertIsNone(context["diodes"])
        self.assertIs(context["kit"], SKY130)
        self.assertEqual(os.listdir(environment["SIGNOFF_DIR"]), [])
        self.assertEqual(printed.getvalue(), "")

        with contextlib.redirect_stdout(io.StringIO()) as printed:
            context = playback.bench_context("x.ibs", environment, bench_support.ROOT, "sovita")
        self.assertEqual(context["diodes"], os.path.join(environment["SIGNOFF_DIR"], "playback_diodes.lib"))
        self.assertIs(context["kit"], SG13G2)
        self.assertIn("kit diodes copied", printed.getvalue())

    def test_play_passes_the_kit(self):
        bench_support.progress("play() of the sky130 pad with its runs replaced by ramps")
        ramp = ([0.0, 1e-9, 2e-9, 251e-9], [0.0, 0.0, 1.5, 1.5])
        environment = dict(self.environment, SIGNOFF_NETLIST=SKY130_NETLIST)
        context = {"environment": environment, "kit": SKY130, "diodes": None, "references": {}}
        models = playback.instances(("sovita.sp", f"{STRONG}_typ"), {"rise": ("rise.sp", "r"), "fall": ("fall.sp", "f")})
        with mock.patch.object(playback, "run_transistor", return_value=ramp) as transistor, \
                mock.patch.object(playback, "run_behaviour", return_value=(ramp, 0, 15000)) as behaviour, \
                contextlib.redirect_stdout(io.StringIO()):
            playback.play(STRONG, models, context)
        self.assertEqual(transistor.call_count, 6)
        self.assertEqual(behaviour.call_count, 12)
        for call in transistor.call_args_list + behaviour.call_args_list:
            self.assertIs(call.kwargs["kit"], SKY130)
        subckt = transistor.call_args_list[0].args[1]
        self.assertIn("oe_n", subckt["ports"])
        self.assertIsNone(transistor.call_args_list[0].args[3])


class Pybis2spiceLongTable(unittest.TestCase):
    """The sample's V-t tables stretched 40 times, near the sky130 tables' length."""

    STRETCH = 40

    @classmethod
    def setUpClass(cls):
        bench_support.progress("pybis2spice export of the sample stretched to 173 ns, as an I/O model")
        cls.folder = tempfile.TemporaryDirectory(prefix="playback_long_")
        cls.path = os.path.join(cls.folder.name, "long.ibs")
        with open(bench_support.SAMPLE) as handle:
            lines = handle.read().splitlines()
        inside, stretched = False, 0
        for index, line in enumerate(lines):
            if line.startswith("["):
                inside = line.startswith(("[Rising Waveform]", "[Falling Waveform]"))
                continue
            words = line.split()
            if inside and len(words) == 4 and re.match(r"^\d", words[0]):
                words[0] = f"{float(words[0]) * cls.STRETCH:.5e}"
                lines[index] = "  ".join(words)
                stretched += 1
        text = "\n".join(lines) + "\n"
        if stretched < 1000 or text.count("Model_type           3-state") != 1:
            raise AssertionError(f"the sample changed: {stretched} rows stretched")
        text = text.replace("Model_type           3-state", "Model_type           I/O")
        with open(cls.path, "w") as handle:
            handle.write(text)
        cls.data = playback.pybis_data(playback.load_pybis_ibis(cls.path), SG13G2_PAD)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_export_spans_the_table(self):
        for edge, source in (("rise", "V20 K_U_RISE"), ("fall", "V21 K_U_FALL")):
            with self.subTest(edge=edge):
                raw = playback.pybis_export(self.data, "typ", edge)
                line = [line for line in raw.splitlines() if line.startswith(source)]
                self.assertEqual(len(line), 1)
                values = re.search(r"PWL\(([^)]*)\)", line[0]).group(1).replace(",", " ").split()
                last = float(values[-2].strip("{}"))
                self.assertGreater(last, 100e-9)
                self.assertLess(last + playback.CROSSING, SKY130.stop)

    def test_repairs(self):
        for edge in playback.EDGES:
            with self.subTest(edge=edge):
                raw = playback.pybis_export(self.data, "typ", edge)
                text, name, repairs = playback.repair_pybis(raw, self.data, "typ", edge)
                self.assertEqual(name, f"{SG13G2_PAD}_Output_Typical_{playback.PYBIS_STIMULI[edge][0]}")
                self.assertEqual(len(repairs), 8, msg=repairs)
                self.assertIn("delay=0 added to the .SUBCKT line, because its body reads them", repairs)
                self.assertNotIn(".if(stimulus==9)", text)

    def test_behaviour_deck(self):
        raw = playback.pybis_export(self.data, "typ", "fall")
        text = playback.repair_pybis(raw, self.data, "typ", "fall")[0]
        path = os.path.join(self.folder.name, "fall.sp")
        with open(path, "w") as handle:
            handle.write(text)
        deck, vertices, limit = playback.behaviour_deck(
            "title", path, f"Xmodel pad {SG13G2_PAD}_Output_Typical_FALL delay=1.05e-09",
            SG13G2_ENVIRONMENT, "cap10p", "out.txt", kit=SKY130)
        self.assertEqual(limit, vertices + 20000)
        self.assertGreater(vertices, 100)
        self.assertIn("tran 5e-12 2.51e-07 0 2e-11", deck.splitlines())


class Sky130Pins(unittest.TestCase):
    def test_no_pin_values(self):
        # A [Pin] section of names only, as the sky130 file writes it
        bench_support.progress("[Pin] rows without R_pin, L_pin and C_pin")
        ibis = padbench.load_ibis(bench_support.SAMPLE)
        self.assertIsNone(playback.package_pins(ibis, [SG13G2_PAD], "typ"))


class Command(unittest.TestCase):
    """Each case stops before the run folder is made."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="playback_kits_")
        self.environment = bench_support.signoff_environment(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_bench(self, pads, kit):
        return bench_support.run_bench(bench_support.SAMPLE, pads, self.environment, bench_support.PLAYBACK,
                                       ["--kit", kit])

    def test_unknown_kit(self):
        bench_support.progress("command with --kit nokit")
        result = self.run_bench(SG13G2_PAD, "nokit")
        bench_support.assert_bench_fails(self, result, "playback", "no kit nokit", "_pct")
        self.assertIn("sg13g2_io and sky130_fd_io", result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertFalse(os.path.exists(self.environment["SIGNOFF_DIR"]))

    def test_unknown_kit_without_environment(self):
        del self.environment["SIGNOFF_NETLIST"]
        result = self.run_bench(SG13G2_PAD, "nokit")
        bench_support.assert_bench_fails(self, result, "playback", "no kit nokit", "_pct")

    def test_pad_unknown_to_sky130(self):
        bench_support.progress(f"command with --kit sky130_fd_io expecting {STRONG} and {SG13G2_PAD}")
        result = self.run_bench(f"{STRONG} {SG13G2_PAD}", "sky130_fd_io")
        bench_support.assert_bench_fails(self, result, "playback", f"sky130_fd_io has no pad {SG13G2_PAD}",
                                         "_pct")
        self.assertNotIn("present = ", result.stdout)
        self.assertFalse(os.path.exists(self.environment["SIGNOFF_DIR"]))


if __name__ == "__main__":
    unittest.main()


class SlowPadStop(unittest.TestCase):
    def test_slow_model_waits_longer(self):
        bench_support.progress("the slow model's runs stop at 501 ns, the strong model's at 251 ns")
        slow = control(playback.transistor_deck(STRONG_SLOW, gpiov2(), ENVIRONMENT, None, "gnd50", "fall",
                                                "out.txt", kit=SKY130.for_pad(STRONG_SLOW)).splitlines())
        strong = control(playback.transistor_deck(STRONG, gpiov2(), ENVIRONMENT, None, "gnd50", "fall",
                                                  "out.txt", kit=SKY130.for_pad(STRONG)).splitlines())
        self.assertIn("tran 5e-12 5.01e-07 0 2e-11", slow)
        self.assertIn("let limit = 40000", slow)
        self.assertIn("tran 5e-12 2.51e-07 0 2e-11", strong)
        self.assertIn("let limit = 20000", strong)

    def test_kit_itself_unchanged(self):
        bench_support.progress("taking one pad's stop leaves the kit's own")
        SKY130.for_pad(STRONG_SLOW)
        self.assertEqual((SKY130.stop, SKY130.rounds), (251e-9, 40))
        self.assertIs(SG13G2.for_pad(SG13G2_PAD), SG13G2)


class Workers(bench_support.RunFolderTest):
    def play(self, workers):
        # Each transistor run returns a ramp of its own, so a mix-up of loads or edges shows
        def reference(pad, subckt, environment, diodes, load, edge, pin=None, kit=None):
            level = {"gnd50": 1.0, "vddio50": 2.0, "cap10p": 3.0}[load] + (0.5 if edge == "fall" else 0.0)
            return ([0.0, 1e-9, 2e-9, 251e-9], [0.0, 0.0, level, level])

        environment = dict(self.environment, SIGNOFF_NETLIST=SKY130_NETLIST)
        context = {"environment": environment, "kit": SKY130, "diodes": None, "references": {},
                   "workers": workers}
        models = playback.instances(("sovita.sp", f"{STRONG}_typ"), {"rise": ("rise.sp", "r"), "fall": ("fall.sp", "f")})
        model = ([0.0, 1e-9, 2e-9, 251e-9], [0.0, 0.0, 1.0, 1.0])
        with mock.patch.object(playback, "run_transistor", side_effect=reference), \
                mock.patch.object(playback, "run_behaviour", return_value=(model, 0, 20000)), \
                contextlib.redirect_stdout(io.StringIO()) as printed:
            figures = playback.play(STRONG, models, context)
        return figures, printed.getvalue()

    def test_side_by_side_same_figures(self):
        bench_support.progress("play() with one worker and with three give the same figures and lines")
        one, printed_one = self.play(1)
        three, printed_three = self.play(3)
        self.assertEqual(one, three)
        self.assertEqual(printed_one, printed_three)
        self.assertAlmostEqual(one["sovita"][("vddio50", "fall")]["pct"], 60.0)
        self.assertAlmostEqual(one["sovita"][("gnd50", "rise")]["pct"], 0.0)

    def test_workers_refused(self):
        bench_support.progress("command with --workers 0")
        with tempfile.TemporaryDirectory(prefix="playback_workers_") as folder:
            environment = bench_support.signoff_environment(folder)
            result = bench_support.run_bench(bench_support.SAMPLE, SG13G2_PAD, environment, bench_support.PLAYBACK,
                                             ["--kit", "sky130_fd_io", "--workers", "0"])
        bench_support.assert_bench_fails(self, result, "playback", "--workers is 0, not 1 or more", "_pct")
