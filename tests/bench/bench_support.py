"""Shared setup of the bench tests"""

import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
BENCHES = os.path.join(ROOT, "benches")
BENCH = os.path.join(BENCHES, "tables.py")
PLAYBACK = os.path.join(BENCHES, "playback.py")
UNSEEN = os.path.join(BENCHES, "unseen.py")
CASES = os.path.join(ROOT, "tests", "cases", "ibis")
PLAYBACK_CASES = os.path.join(ROOT, "tests", "cases", "playback")
UNSEEN_CASES = os.path.join(ROOT, "tests", "cases", "unseen")
SAMPLE = os.path.join(ROOT, "models", "sg13g2_io_triout16ma.ibs")
STANDIN_SOVITA = os.path.join(PLAYBACK_CASES, "standin_sovita.py")
STANDIN_PREDICT = os.path.join(UNSEEN_CASES, "standin_sovita.py")
KIT_NETLIST = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
KIT_MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"

CORNERS = {
    "typ": {"process": "tt", "dio": "dio_tt", "temp": "25", "vdd": "1.2", "vddio": "3.3"},
    "min": {"process": "ss", "dio": "dio_ss", "temp": "125", "vdd": "1.08", "vddio": "3.0"},
    "max": {"process": "ff", "dio": "dio_ff", "temp": "-40", "vdd": "1.32", "vddio": "3.6"},
    "unseen_tt_hot": {"process": "tt", "dio": "dio_tt", "temp": "85", "vdd": "1.14", "vddio": "3.15"},
    "unseen_ss_cold": {"process": "ss", "dio": "dio_ss", "temp": "0", "vdd": "1.26", "vddio": "3.45"},
    "unseen_ff_warm": {"process": "ff", "dio": "dio_ff", "temp": "100", "vdd": "1.30", "vddio": "3.05"},
    "unseen_sf": {"process": "sf", "dio": "dio_tt", "temp": "60", "vdd": "1.16", "vddio": "3.40"},
    "unseen_fs": {"process": "fs", "dio": "dio_tt", "temp": "-20", "vdd": "1.10", "vddio": "3.55"},
}


# Let the benches find their shared module, as they do when run as scripts
if BENCHES not in sys.path:
    sys.path.insert(0, BENCHES)


def load_bench(name="tables"):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", os.path.join(BENCHES, name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_shared():
    import padbench
    return padbench


def case(name):
    return os.path.join(CASES, name)


def unseen_case(name):
    return os.path.join(UNSEEN_CASES, name)


def progress(text):
    print(f"    {text}", file=sys.stderr, flush=True)


def write_corner_files(folder, corner):
    values = CORNERS[corner]
    header = os.path.join(folder, "header.spi")
    with open(header, "w") as handle:
        handle.write(
            f".lib {KIT_MODELS}/cornerMOSlv.lib mos_{values['process']}\n"
            f".lib {KIT_MODELS}/cornerMOShv.lib mos_{values['process']}\n"
            f".lib {KIT_MODELS}/cornerRES.lib res_typ\n"
            f".lib {KIT_MODELS}/cornerDIO.lib {values['dio']}\n"
            f".temp {values['temp']}\n"
            f".param vdd={values['vdd']}\n"
            f".param vddio={values['vddio']}\n")
    netlist = os.path.join(folder, "netlist.spi")
    with open(netlist, "w") as handle:
        handle.write(f".include \"{KIT_NETLIST}\"\n")
    return header, netlist


def signoff_environment(folder, corner="typ"):
    header, netlist = write_corner_files(folder, corner)
    values = CORNERS[corner]
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_") and name != "SPICE_USERINIT_DIR"}
    environment.update({
        "SIGNOFF_CORNER": corner,
        "SIGNOFF_PROCESS": values["process"],
        "SIGNOFF_VDD": values["vdd"],
        "SIGNOFF_TEMP": values["temp"],
        "SIGNOFF_VDDIO": values["vddio"],
        "SIGNOFF_DIR": os.path.join(folder, "run"),
        "SIGNOFF_HEADER": header,
        "SIGNOFF_NETLIST": netlist,
        "PDK": "ihp-sg13g2",
    })
    return environment


def run_bench_command(bench, pads, environment, extra=()):
    return subprocess.run([sys.executable, bench, "--pads", pads, *extra],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def run_bench(ibis, pads, environment, bench=BENCH, extra=()):
    return run_bench_command(bench, pads, environment, ["--ibis", ibis, *extra])


def standin_model(folder, name, template="switch_model.sp"):
    with open(os.path.join(PLAYBACK_CASES, template)) as handle:
        text = handle.read().replace("NAME", name)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path



class RunFolderTest(unittest.TestCase):
    """A scratch run folder at typ with the kit's PDK set, for tests that run ngspice."""

    vddio = 3.3

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix=f"{type(self).__name__.lower()}_")
        self.environment = {"SIGNOFF_CORNER": "typ", "SIGNOFF_VDDIO": str(self.vddio),
                            "SIGNOFF_DIR": os.path.join(self.folder.name, "run")}
        self.kit = mock.patch.dict(os.environ, {"PDK": "ihp-sg13g2"})
        self.kit.start()

    def tearDown(self):
        self.kit.stop()
        self.folder.cleanup()


def assert_bench_fails(test, result, bench, words, figure):
    """A bench that fails must exit non-zero with one line on stderr and print no figure."""
    test.assertNotEqual(result.returncode, 0)
    lines = result.stderr.strip().splitlines()
    test.assertEqual(len(lines), 1, msg=result.stderr)
    test.assertTrue(lines[0].startswith(f"{bench}: "), msg=lines[0])
    test.assertIn(words, lines[0])
    test.assertNotIn(figure, result.stdout)


# The kit bench and its cases
KIT = os.path.join(BENCHES, "kit.py")
LIBERTY_CASES = os.path.join(ROOT, "tests", "cases", "liberty")
KIT_CASES = os.path.join(ROOT, "tests", "cases", "kit")


def liberty_case(name):
    return os.path.join(LIBERTY_CASES, name)


def edited_case(folder, name, old, new, count=1):
    """A copy of a Liberty case with one piece of text replaced, which must be there count times."""
    with open(liberty_case(name)) as handle:
        text = handle.read()
    if text.count(old) != count:
        raise AssertionError(f"{name} holds '{old}' {text.count(old)} times, not {count}")
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))
    return path
