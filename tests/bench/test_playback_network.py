"""Package network of the playback bench's decks, checked as text"""

import contextlib
import io
import os
import re
import unittest

import bench_support

playback = bench_support.load_bench("playback")
padbench = bench_support.load_shared()

CASE = os.path.join(bench_support.PLAYBACK_CASES, "package_pins.ibs")
PAD = "sg13g2_IOPadTriOut16mA"
ENVIRONMENT = {
    "SIGNOFF_CORNER": "typ",
    "SIGNOFF_VDD": "1.2",
    "SIGNOFF_VDDIO": "3.3",
    "SIGNOFF_HEADER": "/somewhere/header.spi",
    "SIGNOFF_NETLIST": "/somewhere/netlist.spi",
}


def case_pins():
    with contextlib.redirect_stdout(io.StringIO()):
        return {pin["name"]: pin for pin in playback.package_pins(padbench.load_ibis(CASE), [PAD], "typ")}


def cards(text):
    # Netlist lines between the title and the control block, comments left out
    lines = text.split("\n.control\n")[0].splitlines()[1:]
    return [line for line in lines if line.strip() and not line.startswith("*")]


def elements(text):
    # Two-terminal R, L, C and V cards with their values, parameters put in
    parameters = {match.group(1).lower(): match.group(2)
                  for match in re.finditer(r"(?m)^\.param (\w+) = (\S+)$", text)}
    found = {}
    for line in cards(text):
        words = line.split()
        if len(words) != 4 or words[0][0].upper() not in "RLCV":
            continue
        value = words[3]
        if value.startswith("{"):
            value = parameters[value.strip("{}").lower()]
        found[words[0]] = (words[1].lower(), words[2].lower(), padbench.ibis_number(value, words[0]))
    return found


def series_network(cards, die, pin):
    """R and L in series from die to pin over one inner node, and C from pin to ground."""
    def touching(node):
        return {name: card for name, card in cards.items() if node in card[:2]}

    paths = []
    for name, (first, second, value) in touching(die).items():
        inner = second if first == die else first
        others = {other: card for other, card in touching(inner).items() if other != name}
        if inner in (pin, "0") or len(others) != 1:
            continue
        (other, card), = others.items()
        if pin in card[:2]:
            paths.append({name: value, other: card[2]})
    if len(paths) != 1:
        raise AssertionError(f"{len(paths)} series paths from {die} to {pin}")
    shunts = {name: card[2] for name, card in touching(pin).items()
              if name[0].upper() == "C" and set(card[:2]) == {pin, "0"}}
    if len(shunts) != 1:
        raise AssertionError(f"{len(shunts)} capacitors from {pin} to ground")
    return paths[0], shunts


def kinds(path):
    # Name a 0 V short by the element it stands for, VR1 as R
    return {(name[1] if name[0].upper() == "V" else name[0]).upper(): value for name, value in path.items()}


def transistor_deck(pin, load="gnd50"):
    subckt = padbench.kit_subckt(bench_support.KIT_NETLIST, PAD)
    return playback.transistor_deck(PAD, subckt, ENVIRONMENT, "/run/diodes.lib", load, "rise", "out.txt",
                                    pin=pin)


class TransistorDeck(unittest.TestCase):
    def test_pin_three(self):
        bench_support.progress("transistor deck behind pin 3")
        pin = case_pins()["3"]
        deck = transistor_deck(pin)
        path, shunts = series_network(elements(deck), "die", "pin")
        self.assertEqual(kinds(path), {"R": 0.092, "L": 7.3e-9})
        self.assertEqual(list(shunts.values()), [1.3e-12])

        # Kit pad on the die node, load and measurement at the pin
        lines = deck.splitlines()
        self.assertEqual([line for line in lines if line.startswith("Xpad")],
                         ["Xpad vss vdd iovss iovdd c2p vdd die sg13g2_IOPadTriOut16mA"])
        self.assertIn("Rload pin 0 50", lines)
        self.assertIn("wrdata out.txt v(pin)", lines)
        self.assertFalse([line for line in cards(deck) if "pad" in line.split()])

    def test_every_load_on_the_pin(self):
        pin = case_pins()["1"]
        for load, line in (("vddio50", "Rload pin iovdd 50"), ("cap10p", "Cload pin 0 10p")):
            with self.subTest(load=load):
                self.assertIn(line, transistor_deck(pin, load).splitlines())

    def test_zero_values_are_shorts(self):
        pin = dict(case_pins()["2"], R_pin=0.0, L_pin=0.0, C_pin=0.0)
        lines = transistor_deck(pin).splitlines()
        for line in ("VLpin die mid 0", "VRpin mid pin 0", "Cpin pin 0 0"):
            self.assertIn(line, lines)
        self.assertFalse([line for line in lines if line.startswith(("Rpin", "Lpin"))])

    def test_die_deck_unchanged(self):
        subckt = padbench.kit_subckt(bench_support.KIT_NETLIST, PAD)
        deck = playback.transistor_deck(PAD, subckt, ENVIRONMENT, "/run/diodes.lib", "gnd50", "rise", "out.txt")
        self.assertIn("Rload pad 0 50", deck.splitlines())
        self.assertNotRegex(deck, r"\bpin\b")


class PybisModel(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        bench_support.progress(f"pybis2spice exports of {PAD} from package_pins.ibs")
        cls.data = playback.pybis_data(playback.load_pybis_ibis(CASE), PAD)
        cls.raw = playback.pybis_export(cls.data, "typ", "rise")
        cls.pins = case_pins()

    def test_raw_export_takes_the_component(self):
        # pybis2spice gives every pin the [Package] typ column (DR19)
        path, shunts = series_network(elements(self.raw.replace("OUT.param", "OUT\n.param")), "die", "out")
        self.assertEqual(kinds(path), {"R": 0.07, "L": 4.5e-9})
        self.assertEqual(list(shunts.values()), [8.5e-13])

    def test_pin_three(self):
        text, _, repairs = playback.repair_pybis(self.raw, self.data, "typ", "rise", self.pins["3"])
        path, shunts = series_network(elements(text), "die", "out")
        self.assertEqual(kinds(path), {"R": 0.092, "L": 7.3e-9})
        self.assertEqual(list(shunts.values()), [1.3e-12])
        self.assertEqual([repair for repair in repairs if "[Package]" in repair], [
            "C_pkg 8.5e-13 F of the component's [Package] set to pin 3's C_pin 1.3e-12 F",
            "L_pkg 4.5e-09 H of the component's [Package] set to pin 3's L_pin 7.3e-09 H",
            "R_pkg 0.07 ohm of the component's [Package] set to pin 3's R_pin 0.092 ohm",
        ])
        self.assertFalse([repair for repair in repairs if "short" in repair or "bare die" in repair])

    def test_repair_at_the_typical_value(self):
        # Pin 2 sits at the [Package] typ column, and its repair is listed all the same
        text, _, repairs = playback.repair_pybis(self.raw, self.data, "typ", "rise", self.pins["2"])
        self.assertEqual(kinds(series_network(elements(text), "die", "out")[0]), {"R": 0.07, "L": 4.5e-9})
        self.assertEqual(len([repair for repair in repairs if "set to pin 2's" in repair]), 3)

    def test_zero_pin_values(self):
        pin = dict(self.pins["1"], R_pin=0.0, L_pin=0.0)
        text, _, repairs = playback.repair_pybis(self.raw, self.data, "typ", "rise", pin)
        path, _ = series_network(elements(text), "die", "out")
        self.assertEqual(sorted(path), ["VL1", "VR1"])
        self.assertIn("R1 of {R_pkg} replaced by the short VR1 OUT MID 0", repairs)

    def test_die_stays_bare(self):
        # The die sets take the file's [Package] out as well as pybis2spice's defaults
        bench_support.progress("die export of a file whose [Package] is not zero")
        text, _, repairs = playback.repair_pybis(self.raw, self.data, "typ", "rise")
        path, shunts = series_network(elements(text), "die", "out")
        self.assertEqual(kinds(path), {"R": 0.0, "L": 0.0})
        self.assertEqual(sorted(path), ["VL1", "VR1"])
        self.assertEqual(list(shunts.values()), [0.0])
        self.assertEqual(repairs[2:7], [
            "C_pkg 8.5e-13 F of the file's [Package] set to 0 for the bare die",
            "L_pkg 4.5e-09 H of the file's [Package] set to 0 for the bare die",
            "L1 of {L_pkg} replaced by the short VL1 DIE MID 0",
            "R_pkg 0.07 ohm of the file's [Package] set to 0 for the bare die",
            "R1 of {R_pkg} replaced by the short VR1 OUT MID 0",
        ])

    def test_die_at_max(self):
        raw = playback.pybis_export(self.data, "max", "fall")
        text, _, repairs = playback.repair_pybis(raw, self.data, "max", "fall")
        self.assertEqual(kinds(series_network(elements(text), "die", "out")[0]), {"R": 0.0, "L": 0.0})
        self.assertIn("R_pkg 0.092 ohm of the file's [Package] set to 0 for the bare die", repairs)


class Checker(unittest.TestCase):
    def test_misplaced_networks(self):
        bench_support.progress("network checker on misplaced elements")
        good = "title\nLpin die mid 1n\nRpin mid pin 1\nCpin pin 0 1p\n"
        self.assertEqual(kinds(series_network(elements(good), "die", "pin")[0]), {"L": 1e-9, "R": 1.0})
        cases = {
            "capacitor at the die": "Lpin die mid 1n\nRpin mid pin 1\nCpin die 0 1p\n",
            "parallel": "Lpin die pin 1n\nRpin die pin 1\nCpin pin 0 1p\n",
            "inner node loaded": "Lpin die mid 1n\nRpin mid pin 1\nCpin pin 0 1p\nCx mid 0 1p\n",
            "capacitor at the inner node": "Lpin die mid 1n\nRpin mid pin 1\nCpin mid 0 1p\n",
        }
        for words, text in cases.items():
            with self.subTest(case=words):
                with self.assertRaises(AssertionError):
                    series_network(elements("title\n" + text), "die", "pin")


if __name__ == "__main__":
    unittest.main()
