"""Sweep deck of the tables bench, checked as text"""

import os
import tempfile
import unittest

import bench_support

tables = bench_support.load_bench()
padbench = bench_support.load_shared()

ENVIRONMENT = {
    "SIGNOFF_CORNER": "typ",
    "SIGNOFF_HEADER": "/somewhere/header.spi",
    "SIGNOFF_NETLIST": "/somewhere/netlist.spi",
}


def deck_lines(pad):
    subckt = padbench.kit_subckt(bench_support.KIT_NETLIST, pad)
    return tables.sweep_deck(pad, subckt, ENVIRONMENT, "sweep.txt").splitlines()


def instance(lines, name):
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    return found[0] if len(found) == 1 else None


class OutputPad(unittest.TestCase):
    def setUp(self):
        bench_support.progress("deck of sg13g2_IOPadOut16mA from the kit netlist")
        self.lines = deck_lines("sg13g2_IOPadOut16mA")
        start = self.lines.index(".subckt tables_off_sg13g2_IOPadOut16mA vss vdd iovss iovdd c2p pad")
        self.body = self.lines[start + 1:self.lines.index(".ends", start)]

    def test_driver_off_copy(self):
        self.assertEqual(self.body, [
            "Xnclamp iovss iovdd pad iovss sg13g2_Clamp_N8N8D",
            "Xpclamp iovss iovdd pad iovdd sg13g2_Clamp_P8N8D",
            "Xdcndiode iovss pad iovdd sg13g2_DCNDiode",
            "Xdcpdiode pad iovdd iovss sg13g2_DCPDiode",
        ])

    def test_states(self):
        self.assertEqual(instance(self.lines, "Xlow"),
                         "Xlow vss vdd iovss iovdd zero pad_low sg13g2_IOPadOut16mA".split())
        self.assertEqual(instance(self.lines, "Xhigh"),
                         "Xhigh vss vdd iovss iovdd one pad_high sg13g2_IOPadOut16mA".split())
        self.assertEqual(instance(self.lines, "Xz"),
                         "Xz vss vdd iovss iovdd zero pad_z tables_off_sg13g2_IOPadOut16mA".split())


class EnabledPads(unittest.TestCase):
    def test_three_state(self):
        bench_support.progress("deck of sg13g2_IOPadTriOut16mA")
        lines = deck_lines("sg13g2_IOPadTriOut16mA")
        self.assertFalse(any(line.startswith(".subckt") for line in lines))
        self.assertEqual(instance(lines, "Xlow"),
                         "Xlow vss vdd iovss iovdd zero one pad_low sg13g2_IOPadTriOut16mA".split())
        self.assertEqual(instance(lines, "Xhigh"),
                         "Xhigh vss vdd iovss iovdd one one pad_high sg13g2_IOPadTriOut16mA".split())
        self.assertEqual(instance(lines, "Xz"),
                         "Xz vss vdd iovss iovdd zero zero pad_z sg13g2_IOPadTriOut16mA".split())

    def test_bidirectional(self):
        bench_support.progress("deck of sg13g2_IOPadInOut30mA")
        lines = deck_lines("sg13g2_IOPadInOut30mA")
        self.assertEqual(instance(lines, "Xz"),
                         "Xz vss vdd iovss iovdd p2c_z zero zero pad_z sg13g2_IOPadInOut30mA".split())


class Deck(unittest.TestCase):
    def test_frame(self):
        lines = deck_lines("sg13g2_IOPadOut4mA")
        self.assertEqual(lines[0], "tables bench DC sweeps of sg13g2_IOPadOut4mA at typ")
        includes = [line for line in lines if line.lower().startswith(".include")]
        self.assertEqual(includes, ['.include "/somewhere/header.spi"', '.include "/somewhere/netlist.spi"'])
        control = lines[lines.index(".control"):lines.index(".endc")]
        self.assertIn("set num_threads=1", control)
        self.assertIn("optran 1 1 1 0 10u 0", control)
        self.assertIn("dc Vsweep -4.20 7.20 0.01", control)
        self.assertIn("Vsub sub! 0 0", lines)
        self.assertEqual(lines[-1], ".end")

    def test_current_meters(self):
        lines = deck_lines("sg13g2_IOPadOut4mA")
        for meter, pad in (("Vlow", "pad_low"), ("Vhigh", "pad_high"), ("Vz", "pad_z")):
            self.assertIn(f"{meter} sweep {pad} 0", lines)

    def test_unknown_pad(self):
        with self.assertRaisesRegex(padbench.BenchError, "no .subckt sg13g2_IOPadOut99mA"):
            padbench.kit_subckt(bench_support.KIT_NETLIST, "sg13g2_IOPadOut99mA")

    def test_build_netlist_refused(self):
        bench_support.progress("netlist that includes a file under build/")
        with tempfile.TemporaryDirectory() as root:
            os.makedirs(os.path.join(root, "build", "netlist"))
            copy = os.path.join(root, "build", "netlist", "sg13g2_io.spi")
            with open(copy, "w") as handle:
                handle.write("* copy\n")
            netlist = os.path.join(root, "netlist.spi")
            with open(netlist, "w") as handle:
                handle.write(f'.include "{copy}"\n')
            with self.assertRaisesRegex(padbench.BenchError, "a file the flow writes"):
                padbench.refuse_build_files(netlist, root)
            with open(netlist, "w") as handle:
                handle.write(f'.include "{bench_support.KIT_NETLIST}"\n')
            padbench.refuse_build_files(netlist, root)

            # signoff writes its own netlist file under build, which only includes the kit's
            own = os.path.join(root, "build", "signoff", "cells.spice")
            os.makedirs(os.path.dirname(own))
            with open(own, "w") as handle:
                handle.write(f'.include "{bench_support.KIT_NETLIST}"\n')
            padbench.refuse_build_files(own, root)


if __name__ == "__main__":
    unittest.main()
