"""Paths bench runs of the kit pad in ngspice (about 15 s)"""

import os
import tempfile
import unittest
from unittest import mock

import bench_support

paths = bench_support.load_bench("paths")
padbench = bench_support.load_shared()

PAD = "sg13g2_IOPadOut30mA"
VDD = 1.2


class TransistorPath(unittest.TestCase):
    """sg13g2_IOPadOut30mA at typ, the transistor pad driving the line."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="paths_runs_")
        self.environment = bench_support.signoff_environment(self.folder.name)
        self.kit = mock.patch.dict(os.environ, {"PDK": "ihp-sg13g2"})
        self.kit.start()
        os.environ.pop("SPICE_USERINIT_DIR", None)

        netlist = self.environment["SIGNOFF_NETLIST"]
        self.driver = {"kind": "transistor", "subckt": padbench.kit_subckt(netlist, PAD)}
        self.receiver = padbench.kit_subckt(netlist, paths.RECEIVER)
        self.diodes = os.path.join(self.folder.name, "diodes.lib")
        padbench.write_diode_copy(padbench.kit_file(padbench.KIT_DIODES), self.diodes)

    def tearDown(self):
        self.kit.stop()
        self.folder.cleanup()

    def deck(self, stem, line_delay, stop=paths.STOP):
        deck, _ = paths.path_deck(PAD, self.driver, self.receiver, self.environment, self.diodes,
                                  "rise", stem + ".txt", line_delay, stop)
        return deck

    def run_path(self, stem, deck, stop=paths.STOP):
        return paths.run_path(self.environment["SIGNOFF_DIR"], stem, deck, VDD, "rise", stop)

    def test_lumped_line(self):
        # A 0.05 ns line of 50 ohm is 2.5 nH and 1 pF, placed as a pi section
        bench_support.progress("0.05 ns line against its lumped pi section, rising edge")
        line_delay = 0.05e-9
        inductance = paths.LINE_IMPEDANCE * line_delay
        capacitance = line_delay / paths.LINE_IMPEDANCE
        deck = self.deck("lumped", line_delay)
        line = paths.line_element(line_delay)
        self.assertEqual(deck.count(line), 1)
        lumped = deck.replace(line, "\n".join([
            f"Cnear pad 0 {capacitance / 2:g}",
            f"Lline pad far {inductance:g}",
            f"Cfar far 0 {capacitance / 2:g}"]))

        distributed = self.run_path("line", self.deck("line", line_delay))["delay"]
        sections = self.run_path("lumped", lumped)["delay"]
        bench_support.progress(f"line {distributed * 1e9:.4f} ns, pi section {sections * 1e9:.4f} ns")
        self.assertAlmostEqual(sections, distributed, delta=0.05 * distributed)

    def test_longer_line_adds_its_delay(self):
        # The 30 mA pad trips the receiver on the first arrival, so 1 ns more line is 1 ns more path
        bench_support.progress("1 ns line against 2 ns line, rising edge")
        shorter = self.run_path("short", self.deck("short", 1e-9))["delay"]
        longer = self.run_path("long", self.deck("long", 2e-9))["delay"]
        bench_support.progress(f"1 ns line {shorter * 1e9:.4f} ns, 2 ns line {longer * 1e9:.4f} ns, "
                               f"difference {(longer - shorter) * 1e9:.4f} ns")
        self.assertAlmostEqual(longer - shorter, 1e-9, delta=0.05e-9)

    def test_receiver_without_supply(self):
        bench_support.progress("receiver with vdd and iovdd at 0 V")
        deck = self.deck("dead", paths.LINE_DELAY)
        receiver = f"Xreceiver vss vdd iovss iovdd p2c far {paths.RECEIVER}"
        self.assertEqual(deck.count(receiver), 1)
        deck = deck.replace(receiver, f"Xreceiver vss vss iovss iovss p2c far {paths.RECEIVER}")
        with self.assertRaisesRegex(padbench.BenchError, "dead: p2c never crosses VDD/2 \\(0.6 V\\) rising"):
            self.run_path("dead", deck)

    def test_run_shorter_than_the_path(self):
        bench_support.progress("run ending at 2 ns, before p2c rises")
        stop = 2e-9
        with self.assertRaisesRegex(padbench.BenchError, "short: p2c never crosses VDD/2 .* to 2 ns"):
            self.run_path("short", self.deck("short", paths.LINE_DELAY, stop), stop)

    def test_line_that_cannot_be_built(self):
        for length in (0.0, -1e-9):
            with self.subTest(length=length):
                with self.assertRaisesRegex(padbench.BenchError, "cannot be built"):
                    paths.measure_path(PAD, self.driver, self.receiver, self.environment,
                                       self.diodes, "rise", length)
        self.assertFalse(os.path.exists(self.environment["SIGNOFF_DIR"]))


if __name__ == "__main__":
    unittest.main()
