"""Deck of the paths bench (no ngspice)"""

import math
import os
import tempfile
import unittest

import bench_support

paths = bench_support.load_bench("paths")
padbench = bench_support.load_shared()

NO_RECEIVER = os.path.join(bench_support.ROOT, "tests", "cases", "paths", "no_receiver.spi")
IO_PAD = "sg13g2_IOPadInOut30mA"
OUTPUT_PAD = "sg13g2_IOPadOut30mA"


class Deck(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="paths_deck_")
        self.environment = bench_support.signoff_environment(self.folder.name)
        self.receiver = padbench.kit_subckt(bench_support.KIT_NETLIST, paths.RECEIVER)
        self.diodes = os.path.join(self.folder.name, "diodes.lib")

    def tearDown(self):
        self.folder.cleanup()

    def transistor(self, pad):
        return {"kind": "transistor", "subckt": padbench.kit_subckt(bench_support.KIT_NETLIST, pad)}

    def deck(self, pad, driver, edge="rise", **options):
        return paths.path_deck(pad, driver, self.receiver, self.environment, self.diodes, edge,
                               "out.txt", **options)

    def test_transistor_io_pad(self):
        bench_support.progress(f"{IO_PAD} driving the line, transistor deck")
        deck, limit = self.deck(IO_PAD, self.transistor(IO_PAD))
        lines = deck.splitlines()

        # Diode copy ahead of the header, substrate tied
        includes = [line for line in lines if line.startswith(".include")]
        self.assertEqual(includes, [f".include \"{self.diodes}\"",
                                    f".include \"{self.environment['SIGNOFF_HEADER']}\"",
                                    f".include \"{self.environment['SIGNOFF_NETLIST']}\""])
        self.assertIn(".global sub!", lines)
        self.assertIn("Vsub sub! 0 0", lines)

        # Enable at VDD, the driver's own p2c apart from the receiver's
        self.assertIn(f"Xpad vss vdd iovss iovdd p2c_driver c2p vdd pad {IO_PAD}", lines)
        self.assertIn(f"Xreceiver vss vdd iovss iovdd p2c far {paths.RECEIVER}", lines)
        self.assertIn("Tline pad 0 far 0 Z0=50 TD=2.5e-10 abs=1e+07", lines)
        self.assertIn("Vc2p c2p 0 pwl(0 0 1e-09 0 1.1e-09 1.2)", lines)

        # Counted run, one thread, no transient operating point
        self.assertIn("set num_threads=1", lines)
        self.assertIn(padbench.OPTRAN_OFF[0], lines)
        self.assertEqual(limit, 3 + paths.ROUNDS * paths.CHUNK)
        self.assertIn(f"let limit = {limit}", lines)
        self.assertIn("tran 5e-12 2.1e-08 0 2e-11", lines)
        self.assertIn("wrdata out.txt v(c2p) v(p2c)", lines)

    def test_output_pad_falling(self):
        deck, _ = self.deck(OUTPUT_PAD, self.transistor(OUTPUT_PAD), "fall")
        self.assertIn(f"Xpad vss vdd iovss iovdd c2p pad {OUTPUT_PAD}", deck.splitlines())
        self.assertIn("Vc2p c2p 0 pwl(0 1.2 1e-09 1.2 1.1e-09 0)", deck.splitlines())

    def test_behavioural_driver(self):
        bench_support.progress("stand-in model driving the line, budget of its vertices")
        model = bench_support.standin_model(self.folder.name, "standin_typ")
        driver = {"kind": "sovita", "file": model, "name": "standin_typ"}
        for edge, rise in (("rise", 1), ("fall", 0)):
            with self.subTest(edge=edge):
                deck, limit = self.deck("standin", driver, edge)
                lines = deck.splitlines()
                self.assertIn(f".include \"{model}\"", lines)
                self.assertIn(f"Xmodel pad iovdd iovss standin_typ rise={rise} delay=1.05e-09", lines)
                self.assertIn(f"Xreceiver vss vdd iovss iovdd p2c far {paths.RECEIVER}", lines)

                # Three vertices of the model's step and three of c2p
                self.assertEqual(limit, 3 + 3 + paths.ROUNDS * paths.CHUNK)

    def test_line_length(self):
        deck, _ = self.deck(OUTPUT_PAD, self.transistor(OUTPUT_PAD), line_delay=2e-9, stop=5e-9)
        self.assertIn("Tline pad 0 far 0 Z0=50 TD=2e-09 abs=1e+07", deck.splitlines())
        self.assertIn("tran 5e-12 5e-09 0 2e-11", deck.splitlines())
        self.assertIn("through a 2 ns 50 ohm line", deck.splitlines()[0])

    def test_line_that_cannot_be_built(self):
        bench_support.progress("lines of zero, negative, infinite and missing length")
        for length in (0.0, -1e-12, -0.25e-9, math.nan, math.inf, None, True, "0.25n"):
            with self.subTest(length=length):
                with self.assertRaisesRegex(padbench.BenchError, "cannot be built"):
                    self.deck(OUTPUT_PAD, self.transistor(OUTPUT_PAD), line_delay=length)

        # Just above zero is a line
        self.assertIn("TD=1e-15", paths.line_element(1e-15))

    def test_missing_receiver(self):
        bench_support.progress("netlist without sg13g2_IOPadIn")
        with self.assertRaisesRegex(padbench.BenchError, f"no .subckt {paths.RECEIVER} in the netlist"):
            padbench.kit_subckt(NO_RECEIVER, paths.RECEIVER)

    def test_receiver_with_other_ports(self):
        receiver = {"ports": ["vss", "vdd", "iovss", "iovdd", "p2c", "pad", "padres"]}
        with self.assertRaisesRegex(padbench.BenchError, "ports the bench does not know: padres"):
            paths.path_deck(OUTPUT_PAD, self.transistor(OUTPUT_PAD), receiver, self.environment,
                            self.diodes, "rise", "out.txt")


if __name__ == "__main__":
    unittest.main()
