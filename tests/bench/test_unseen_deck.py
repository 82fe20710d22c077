"""Decks of the unseen bench, checked as text"""

import unittest
from unittest import mock

import bench_support

unseen = bench_support.load_bench("unseen")
tables = bench_support.load_bench()
padbench = bench_support.load_shared()

PAD = "sg13g2_IOPadOut4mA"
ENVIRONMENT = {
    "SIGNOFF_CORNER": "unseen_fs",
    "SIGNOFF_VDD": "1.10",
    "SIGNOFF_VDDIO": "3.55",
    "SIGNOFF_DIR": "/run",
    "SIGNOFF_HEADER": "/somewhere/header.spi",
    "SIGNOFF_NETLIST": "/somewhere/netlist.spi",
}


def subckt():
    return padbench.kit_subckt(bench_support.KIT_NETLIST, PAD)


class SweepDeck(unittest.TestCase):
    def setUp(self):
        bench_support.progress(f"DC deck of {PAD} at unseen_fs")
        self.lines = tables.sweep_deck(PAD, subckt(), ENVIRONMENT, "sweep.txt", "unseen").splitlines()

    def test_frame(self):
        self.assertEqual(self.lines[0], f"unseen bench DC sweeps of {PAD} at unseen_fs")
        control = self.lines[self.lines.index(".control"):self.lines.index(".endc")]
        for line in ("set num_threads=1", "optran 1 1 1 0 10u 0", "dc Vsweep -4.20 7.20 0.01"):
            self.assertIn(line, control)
        self.assertIn(f".subckt unseen_off_{PAD} vss vdd iovss iovdd c2p pad", self.lines)

    def test_tables_deck_unchanged(self):
        lines = tables.sweep_deck(PAD, subckt(), ENVIRONMENT, "sweep.txt").splitlines()
        self.assertEqual(lines[0], f"tables bench DC sweeps of {PAD} at unseen_fs")
        self.assertIn(f".subckt tables_off_{PAD} vss vdd iovss iovdd c2p pad", lines)
        self.assertEqual([line for line in lines if line not in self.lines],
                         [lines[0], f".subckt tables_off_{PAD} vss vdd iovss iovdd c2p pad",
                          f"Xz vss vdd iovss iovdd zero pad_z tables_off_{PAD}"])


class TransientDeck(unittest.TestCase):
    def capture(self, fixture, edge):
        decks = {}

        def fake_run(folder, stem, text, outputs):
            decks[stem] = text
            raise padbench.BenchError("stopped before ngspice")

        with mock.patch.object(unseen, "run_deck", fake_run):
            with self.assertRaisesRegex(padbench.BenchError, "stopped before ngspice"):
                unseen.run_direct(PAD, subckt(), ENVIRONMENT, "/run/unseen_diodes.lib", fixture, edge)
        self.assertEqual(len(decks), 1)
        return decks

    def test_run_to_the_flow_end(self):
        bench_support.progress("transient deck of the rising edge into 50 ohm to VDDIO")
        decks = self.capture("vddio50", "rise")
        stem, text = next(iter(decks.items()))
        self.assertEqual(stem, f"unseen_unseen_fs_{PAD}_vddio50_rise")
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith(f"unseen bench: {PAD} unseen_fs, transistor pad, rising edge"))
        self.assertEqual([line for line in lines if line.lower().startswith(".include")][0],
                         '.include "/run/unseen_diodes.lib"')
        for line in ("tran 5e-12 1.11e-08 0 2e-11", "set num_threads=1", "optran 1 1 1 0 10u 0",
                     "Rload pad iovdd 50", "Viovdd iovdd 0 3.55", "Vvdd vdd 0 1.1",
                     f"wrdata {stem}.txt v(pad)"):
            self.assertIn(line, lines)

    def test_fixtures_and_edges(self):
        for fixture, load in (("gnd50", "Rload pad 0 50"), ("vddio50", "Rload pad iovdd 50")):
            for edge, stimulus in (("rise", "pwl(0 0 1e-09 0 1.1e-09 1.1)"),
                                   ("fall", "pwl(0 1.1 1e-09 1.1 1.1e-09 0)")):
                with self.subTest(fixture=fixture, edge=edge):
                    lines = next(iter(self.capture(fixture, edge).values())).splitlines()
                    self.assertIn(load, lines)
                    self.assertIn(f"Vc2p c2p 0 {stimulus}", lines)

    def test_run_end(self):
        # The flow's runs end 10 ns after the 100 ps edge that starts at 1 ns
        self.assertAlmostEqual(unseen.RUN_END, 11.1e-9, delta=1e-18)
        self.assertAlmostEqual(unseen.CROSSING, 1.05e-9, delta=1e-18)


if __name__ == "__main__":
    unittest.main()
