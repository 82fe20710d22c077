"""Tables bench with a kit chosen by --kit, without ngspice"""

import contextlib
import functools
import io
import os
import tempfile
import unittest
from unittest import mock

import bench_support
import padkits

tables = bench_support.load_bench()
padbench = bench_support.load_shared()

SKY130 = padkits.pad_kit("sky130_fd_io")
SG13G2 = padkits.pad_kit("sg13g2_io")
SKY130_NETLIST = "/opt/pdk/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"
SKY130_LIBRARY = "/opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice"
CELL = "sky130_fd_io__top_gpiov2"
STRONG = "sky130_fd_io__top_gpiov2_strong"
STRONG_SLOW = "sky130_fd_io__top_gpiov2_strong_slow"
COMPATIBILITY = ["unset ngbehavior", 'echo "*ng_script" > clear_compat.cmd', "source clear_compat.cmd"]

SKY130_MIN = {
    "SIGNOFF_CORNER": "min",
    "SIGNOFF_PROCESS": "ss",
    "SIGNOFF_VDD": "1.6",
    "SIGNOFF_TEMP": "100",
    "SIGNOFF_VDDIO": "3.0",
    "SIGNOFF_HEADER": "/somewhere/header.spi",
    "SIGNOFF_NETLIST": "/somewhere/netlist.spi",
}

@functools.cache
def kit_gpiov2():
    return padbench.kit_subckt(SKY130_NETLIST, CELL)


def gpiov2():
    subckt = kit_gpiov2()
    return dict(subckt, ports=list(subckt["ports"]))


def sky130_deck(pad, environment=SKY130_MIN):
    with mock.patch.dict(os.environ, {"PDK_ROOT": "/opt/pdk"}):
        return tables.sweep_deck(pad, gpiov2(), environment, "sweep.txt", kit=SKY130).splitlines()


def instance_nets(lines, name, ports):
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    if len(found) != 1:
        raise AssertionError(f"{len(found)} lines start with {name}")
    words = found[0]
    if len(words) != len(ports) + 2:
        raise AssertionError(f"{name} has {len(words) - 2} nets for {len(ports)} ports")
    return dict(zip(ports, words[1:-1])), words[-1]


class Sky130Deck(unittest.TestCase):
    """The sweep deck of the strong gpiov2 models at min, ss, 100 C: one instance, swept in
    the LOW, HIGH and Z states in turn."""

    def setUp(self):
        bench_support.progress(f"sweep deck of {STRONG} at min")
        self.lines = sky130_deck(STRONG)
        self.ports = gpiov2()["ports"]

    def nets(self, name="Xpad"):
        return instance_nets(self.lines, name, self.ports)[0]

    def control(self):
        return self.lines[self.lines.index(".control"):]

    def test_models(self):
        self.assertEqual(self.lines[0], f"tables bench DC sweeps of {STRONG} at min, one state at a time")
        self.assertEqual(self.lines[1:4], [f'.lib "{SKY130_LIBRARY}" ss', ".temp 100",
                                           '.include "/somewhere/netlist.spi"'])
        self.assertFalse(any("/somewhere/header.spi" in line for line in self.lines))
        self.assertEqual([line for line in self.lines if line.lower().startswith((".lib", ".include"))],
                         self.lines[1:2] + self.lines[3:4])

    def test_no_substrate_tie(self):
        self.assertFalse(any("sub!" in line for line in self.lines))
        self.assertFalse(any(line.startswith(".subckt") for line in self.lines))

    def test_supplies(self):
        for line in ("Vvss vss 0 0", "Vvdd vdd 0 1.6", "Viovss iovss 0 0", "Viovdd iovdd 0 3",
                     "Vdata data 0 0", "Vsweep sweep 0 0", "Vpad sweep pad 0"):
            self.assertIn(line, self.lines)

    def test_one_instance(self):
        instances = [line for line in self.lines if line.startswith("X")]
        self.assertEqual(len(instances), 1)
        self.assertEqual(instance_nets(self.lines, "Xpad", self.ports)[1], CELL)

    def test_enable_active_low(self):
        # OE_N sits on the net enable, at 0 V for LOW and HIGH and at VDD for Z
        self.assertEqual(self.nets()["oe_n"], "enable")
        self.assertIn("Venable enable 0 0", self.lines)
        control = self.control()
        self.assertLess(control.index("wrdata sweep_high.txt i(Vpad)"), control.index("alter Venable dc=1.6"))
        self.assertLess(control.index("alter Venable dc=1.6"), control.index("wrdata sweep_z.txt i(Vpad)"))

    def test_states(self):
        nets = self.nets()
        self.assertEqual((nets["out"], nets["pad"], nets["in"]), ("data", "pad", "p2c"))
        sweep = "dc Vsweep -4.20 7.20 0.01"
        expected = [sweep, "wrdata sweep_low.txt i(Vpad)", "* HIGH: data high, driver on",
                    "alter Vdata dc=1.6", sweep, "wrdata sweep_high.txt i(Vpad)", "* Z: driver off",
                    "alter Vdata dc=0", "alter Venable dc=1.6", sweep, "wrdata sweep_z.txt i(Vpad)", ".endc"]
        first = self.lines.index(sweep)
        self.assertEqual(self.lines[first:first + len(expected)], expected)

    def test_strong_mode(self):
        nets = self.nets()
        self.assertEqual([nets["dm[2]"], nets["dm[1]"], nets["dm[0]"]], ["vdd", "vdd", "vss"])
        self.assertEqual(nets["slow"], "vss")

    def test_slow_edge_model(self):
        bench_support.progress(f"sweep deck of {STRONG_SLOW} at min")
        lines = sky130_deck(STRONG_SLOW)
        nets, cell = instance_nets(lines, "Xpad", self.ports)
        self.assertEqual((nets["slow"], cell), ("vdd", CELL))
        self.assertEqual([nets["dm[2]"], nets["dm[1]"], nets["dm[0]"]], ["vdd", "vdd", "vss"])

    def test_local_nets(self):
        self.assertEqual(self.nets()["tie_hi_esd"], "pad_tie_hi_esd")
        self.assertEqual(self.nets()["in_h"], "pad_in_h")

    def test_compatibility_cleared_before_sweep(self):
        sweep = self.lines.index("dc Vsweep -4.20 7.20 0.01")
        self.assertEqual(self.lines[sweep - 4:sweep - 1], COMPATIBILITY)
        self.assertLess(self.lines.index(".control"), sweep - 4)
        self.assertIn("set num_threads=1", self.lines)

    def test_other_corner(self):
        lines = sky130_deck(STRONG, dict(SKY130_MIN, SIGNOFF_CORNER="max", SIGNOFF_PROCESS="ff",
                                         SIGNOFF_TEMP="-40", SIGNOFF_VDD="1.95", SIGNOFF_VDDIO="3.6"))
        self.assertEqual(lines[1:3], [f'.lib "{SKY130_LIBRARY}" ff', ".temp -40"])
        self.assertIn("alter Vdata dc=1.95", lines)
        self.assertIn("Viovdd iovdd 0 3.6", lines)


class Sky130Sweeps(unittest.TestCase):
    """The three files of a sky130 sweep, read back as one sweep."""

    def write(self, folder, rows=None, shift=0):
        paths = {}
        for index, state in enumerate(tables.STATES):
            path = os.path.join(folder, f"sweep_{state.lower()}.txt")
            count = tables.SWEEP_POINTS if rows is None or state != "Z" else rows
            with open(path, "w") as handle:
                handle.write(" v-sweep i(vpad)\n")
                for point in range(count):
                    millivolts = tables.SWEEP_START_MV + point * tables.SWEEP_STEP_MV + (shift if state == "HIGH" else 0)
                    handle.write(f"{millivolts / 1000:.3f} {index + point * 1e-6:.9e}\n")
            paths[state] = path
        return paths

    def test_read(self):
        bench_support.progress("three state files read as one sweep")
        with tempfile.TemporaryDirectory(prefix="tables_states_") as folder:
            sweep = tables.read_state_sweeps(self.write(folder))
        self.assertEqual(len(sweep["millivolts"]), tables.SWEEP_POINTS)
        self.assertEqual((sweep["LOW"][0], sweep["HIGH"][0], sweep["Z"][0]), (0.0, 1.0, 2.0))

    def test_short_file(self):
        bench_support.progress("a state file one point short fails")
        with tempfile.TemporaryDirectory(prefix="tables_states_") as folder:
            with self.assertRaisesRegex(padbench.BenchError, "is not on the voltages of"):
                tables.read_state_sweeps(self.write(folder, rows=tables.SWEEP_POINTS - 1))

    def test_other_voltages(self):
        bench_support.progress("a state file on other voltages fails")
        with tempfile.TemporaryDirectory(prefix="tables_states_") as folder:
            with self.assertRaisesRegex(padbench.BenchError, "sweep_high.txt is not on the voltages"):
                tables.read_state_sweeps(self.write(folder, shift=10))

    def test_missing_file(self):
        bench_support.progress("a missing state file fails")
        with tempfile.TemporaryDirectory(prefix="tables_states_") as folder:
            paths = self.write(folder)
            os.remove(paths["Z"])
            with self.assertRaisesRegex(padbench.BenchError, "wrote no data file"):
                tables.read_state_sweeps(paths)


class Sky130DeckFailures(unittest.TestCase):
    def test_no_enable(self):
        subckt = gpiov2()
        subckt["ports"] = [port for port in subckt["ports"] if port != "oe_n"]
        with self.assertRaisesRegex(padbench.BenchError, "no enable port oe_n"):
            tables.sweep_deck(STRONG, subckt, SKY130_MIN, "sweep.txt", kit=SKY130)

    def test_unknown_port(self):
        subckt = gpiov2()
        subckt["ports"] = subckt["ports"] + ["vbias"]
        with self.assertRaisesRegex(padbench.BenchError, f"{CELL} has ports the bench does not know: vbias"):
            tables.sweep_deck(STRONG, subckt, SKY130_MIN, "sweep.txt", kit=SKY130)

    def test_missing_port(self):
        subckt = gpiov2()
        subckt["ports"] = [port for port in subckt["ports"] if port != "vtrip_sel"]
        with self.assertRaisesRegex(padbench.BenchError, f"{CELL} has no port vtrip_sel"):
            tables.sweep_deck(STRONG, subckt, SKY130_MIN, "sweep.txt", kit=SKY130)

    def test_unknown_pad(self):
        with self.assertRaisesRegex(padbench.BenchError, "sky130_fd_io has no pad sg13g2_IOPadTriOut16mA"):
            tables.sweep_deck("sg13g2_IOPadTriOut16mA", gpiov2(), SKY130_MIN, "sweep.txt", kit=SKY130)


class Sg13g2Deck(unittest.TestCase):
    """The default kit writes the deck it wrote before --kit."""

    ENVIRONMENT = {"SIGNOFF_CORNER": "typ", "SIGNOFF_HEADER": "/somewhere/header.spi",
                   "SIGNOFF_NETLIST": "/somewhere/netlist.spi"}

    def test_whole_deck(self):
        pad = "sg13g2_IOPadTriOut16mA"
        subckt = padbench.kit_subckt(bench_support.KIT_NETLIST, pad)
        text = tables.sweep_deck(pad, subckt, self.ENVIRONMENT, "sweep.txt")
        self.assertEqual(tables.sweep_deck(pad, subckt, self.ENVIRONMENT, "sweep.txt", kit=SG13G2), text)
        self.assertEqual(text.splitlines(), [
            "tables bench DC sweeps of sg13g2_IOPadTriOut16mA at typ",
            '.include "/somewhere/header.spi"',
            '.include "/somewhere/netlist.spi"',
            "",
            "* tie the substrate net to ground, because the kit's pad netlists leave sub!",
            "* local to each rppd resistor, where it floats and the sweep fails to converge",
            ".global sub!",
            "Vsub sub! 0 0",
            "",
            "* supplies and levels",
            "Vvss vss 0 0",
            "Vvdd vdd 0 {vdd}",
            "Viovss iovss 0 0",
            "Viovdd iovdd 0 {vddio}",
            "Vone one 0 {vdd}",
            "Vzero zero 0 0",
            "",
            "* pad voltage and current meters, current into each pad",
            "Vsweep sweep 0 0",
            "Vlow sweep pad_low 0",
            "Vhigh sweep pad_high 0",
            "Vz sweep pad_z 0",
            "",
            "* pads",
            "Xlow vss vdd iovss iovdd zero one pad_low sg13g2_IOPadTriOut16mA",
            "Xhigh vss vdd iovss iovdd one one pad_high sg13g2_IOPadTriOut16mA",
            "Xz vss vdd iovss iovdd zero zero pad_z sg13g2_IOPadTriOut16mA",
            "",
            ".control",
            "set num_threads=1",
            "optran 1 1 1 0 10u 0",
            "set wr_singlescale",
            "set wr_vecnames",
            "dc Vsweep -4.20 7.20 0.01",
            "wrdata sweep.txt i(Vlow) i(Vhigh) i(Vz)",
            ".endc",
            ".end",
        ])


def fake_sweep(path, vddio, z_offset):
    # Currents of gpiov2_lines.ibs, with z_offset added to the Z state
    with open(path, "w") as handle:
        handle.write(" v-sweep i(Vlow) i(Vhigh) i(Vz)\n")
        for millivolts in range(tables.SWEEP_START_MV, tables.SWEEP_STOP_MV + 1, tables.SWEEP_STEP_MV):
            voltage = millivolts / 1000
            handle.write(f" {voltage:.8e} {0.02 * voltage:.12e} {-0.02 * (vddio - voltage):.12e} {z_offset:.12e}\n")


def fake_state_sweeps(paths, vddio, z_offset):
    # The same currents, one file a state, as a kit that sweeps its states in turn writes them
    currents = {"low": lambda voltage: 0.02 * voltage, "high": lambda voltage: -0.02 * (vddio - voltage),
                "z": lambda voltage: z_offset}
    for path in paths:
        state = path[:-len(".txt")].rsplit("_", 1)[1]
        with open(path, "w") as handle:
            handle.write(" v-sweep i(vpad)\n")
            for millivolts in range(tables.SWEEP_START_MV, tables.SWEEP_STOP_MV + 1, tables.SWEEP_STEP_MV):
                voltage = millivolts / 1000
                handle.write(f" {voltage:.8e} {currents[state](voltage):.12e}\n")


class MainCommand(unittest.TestCase):
    """Runs tables.main in this process with run_deck replaced, so no ngspice starts."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="tables_kits_")
        self.runs = []

    def tearDown(self):
        self.folder.cleanup()

    def fake_run(self, vddio):
        def run(folder, stem, text, outputs, spiceinit=padbench.KIT_SPICEINIT):
            self.runs.append({"stem": stem, "text": text, "spiceinit": spiceinit})
            os.makedirs(folder, exist_ok=True)
            if len(outputs) == 3:
                fake_state_sweeps([os.path.join(folder, name) for name in outputs], vddio, 0.25e-3)
            else:
                fake_sweep(os.path.join(folder, outputs[0]), vddio, 0.25e-3)
            return ""
        return run

    def sky130_environment(self):
        header = os.path.join(self.folder.name, "header.spi")
        with open(header, "w") as handle:
            handle.write("* signoff's sky130 header, which the bench must not load\n")
        netlist = os.path.join(self.folder.name, "netlist.spi")
        with open(netlist, "w") as handle:
            handle.write(f'.include "{SKY130_NETLIST}"\n')
        environment = {name: value for name, value in os.environ.items()
                       if not name.startswith("SIGNOFF_") and name != "SPICE_USERINIT_DIR"}
        environment.update({"SIGNOFF_CORNER": "typ", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
                            "SIGNOFF_TEMP": "25", "SIGNOFF_VDDIO": "3.3",
                            "SIGNOFF_DIR": os.path.join(self.folder.name, "run"),
                            "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "PDK_ROOT": "/opt/pdk"})
        return environment

    def main(self, arguments, environment, vddio):
        output, errors = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, environment, clear=True), \
                mock.patch.object(tables, "run_deck", self.fake_run(vddio)), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = tables.main(arguments)
        return status, output.getvalue(), errors.getvalue()

    def test_sky130_reaches_sweep(self):
        bench_support.progress(f"main with --kit sky130_fd_io on gpiov2_lines.ibs, {STRONG} and {STRONG_SLOW}")
        environment = self.sky130_environment()
        status, output, errors = self.main(
            ["--kit", "sky130_fd_io", "--ibis", bench_support.case("gpiov2_lines.ibs"),
             "--pads", f"{STRONG} {STRONG_SLOW}"], environment, 3.3)
        self.assertEqual(status, 0, msg=errors)
        lines = output.splitlines()

        # One sweep, of the model in the file
        self.assertEqual([run["stem"] for run in self.runs], [f"tables_typ_{STRONG}"])
        self.assertEqual(self.runs[0]["spiceinit"], "sky130A/libs.tech/ngspice/spinit")
        deck = self.runs[0]["text"].splitlines()
        self.assertIn(f'.lib "{SKY130_LIBRARY}" tt', deck)
        self.assertIn(".temp 25", deck)
        self.assertFalse(any(environment["SIGNOFF_HEADER"] in line for line in deck))
        self.assertEqual([line.split()[-1] for line in deck if line.startswith("X")], [CELL])
        self.assertIn("source clear_compat.cmd", deck)

        # Figures of the present model, and the absent one
        self.assertEqual([line for line in lines if line.startswith("present = ")],
                         ["present = 1", "present = 0"])
        self.assertIn(f"{STRONG_SLOW} typ: no [Model] of that name in {bench_support.case('gpiov2_lines.ibs')}", lines)
        ratio = [float(line.split("=")[1]) for line in lines if line.startswith("current_ratio = ")]
        self.assertEqual(len(ratio), 1)
        self.assertAlmostEqual(ratio[0], 0.5, delta=2e-6)
        states = {line.split()[0]: float(line.split("=")[1]) for line in lines if line.startswith(f"ratio_{STRONG}_")}
        self.assertEqual(sorted(states), [f"ratio_{STRONG}_{state}" for state in ("high", "low", "z")])
        self.assertLess(states[f"ratio_{STRONG}_low"], 1e-5)
        self.assertLess(states[f"ratio_{STRONG}_high"], 1e-5)
        self.assertAlmostEqual(states[f"ratio_{STRONG}_z"], 0.5, delta=2e-6)
        endpoint = [float(line.split("=")[1]) for line in lines if line.startswith("endpoint_pct = ")]
        self.assertEqual(len(endpoint), 1)
        self.assertLess(endpoint[0], 1e-5)

    def test_default_kit(self):
        bench_support.progress("main without --kit on zero_tables.ibs")
        environment = bench_support.signoff_environment(self.folder.name)
        pad = "sg13g2_IOPadOut16mA"
        status, output, errors = self.main(
            ["--ibis", bench_support.case("zero_tables.ibs"), "--pads", pad], environment, 3.3)
        self.assertEqual(status, 0, msg=errors)
        self.assertEqual(len(self.runs), 1)
        self.assertEqual(self.runs[0]["spiceinit"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        subckt = padbench.kit_subckt(environment["SIGNOFF_NETLIST"], pad)
        with mock.patch.dict(os.environ, environment):
            expected = tables.sweep_deck(pad, subckt, tables.read_environment(), f"tables_typ_{pad}.txt")
        self.assertEqual(self.runs[0]["text"], expected)

    def test_unknown_kit(self):
        bench_support.progress("main with --kit nokit")
        environment = self.sky130_environment()
        status, output, errors = self.main(
            ["--kit", "nokit", "--ibis", bench_support.case("gpiov2_lines.ibs"), "--pads", STRONG],
            environment, 3.3)
        self.assertEqual(status, 1)
        self.assertEqual(errors.strip(), "tables: no kit nokit: the benches know sg13g2_io and sky130_fd_io")
        self.assertEqual(output, "")
        self.assertEqual(self.runs, [])

    def test_unknown_pad(self):
        environment = self.sky130_environment()
        for pads in (f"{STRONG} sky130_fd_io__top_gpiov2_weak", f"sky130_fd_io__top_gpiov2_weak {STRONG}"):
            bench_support.progress(f"main with --kit sky130_fd_io and pads {pads}")
            self.runs = []
            status, output, errors = self.main(
                ["--kit", "sky130_fd_io", "--ibis", bench_support.case("gpiov2_lines.ibs"), "--pads", pads],
                environment, 3.3)
            self.assertEqual(status, 1)
            self.assertEqual(errors.strip(), "tables: sky130_fd_io has no pad sky130_fd_io__top_gpiov2_weak "
                                             "that the benches know")
            self.assertNotIn("present = ", output)
            self.assertEqual(self.runs, [])


class Command(unittest.TestCase):
    """Runs benches/tables.py as signoff does, with a kit it refuses before any run."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="tables_kits_")
        self.environment = bench_support.signoff_environment(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def assert_refused(self, result, words):
        bench_support.assert_bench_fails(self, result, "tables", words, "current_ratio")
        self.assertNotIn("present = ", result.stdout)
        self.assertFalse(os.path.exists(self.environment["SIGNOFF_DIR"]))

    def test_unknown_kit(self):
        bench_support.progress("command with --kit nokit")
        result = bench_support.run_bench(bench_support.case("zero_tables.ibs"), "sg13g2_IOPadOut16mA",
                                         self.environment, extra=["--kit", "nokit"])
        self.assert_refused(result, "no kit nokit: the benches know sg13g2_io and sky130_fd_io")

    def test_pad_of_other_kit(self):
        bench_support.progress("command with --kit sky130_fd_io and an sg13g2 pad")
        result = bench_support.run_bench(bench_support.case("zero_tables.ibs"), "sg13g2_IOPadOut16mA",
                                         self.environment, extra=["--kit", "sky130_fd_io"])
        self.assert_refused(result, "sky130_fd_io has no pad sg13g2_IOPadOut16mA that the benches know")


if __name__ == "__main__":
    unittest.main()
