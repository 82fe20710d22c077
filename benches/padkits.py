"""Kits of the pad benches"""

import copy

from padbench import BenchError, kit_file, transistor_preamble


class PadKit:
    """How the benches load a kit's models and wire one of its pads."""

    name = None
    spiceinit = None
    diodes = False
    cells = {}

    # Enable port of the kit's pads, None where no pad has one
    enable = None

    # Transient after the edge: the end of a playback run and its budget of 500-point rounds
    stop = 11e-9
    rounds = 6

    # Pads whose runs wait longer than the kit's stop, with their stop and rounds
    slower = {}

    # The tables bench's DC sweeps: one deck of three instances, or one instance swept in
    # each state in turn
    states_apart = False
    enable_active_high = True

    def for_pad(self, pad):
        """The kit with the stop and rounds of one pad."""
        if pad not in self.slower:
            return self
        chosen = copy.copy(self)
        chosen.stop, chosen.rounds = self.slower[pad]
        return chosen

    def cell(self, pad):
        if not self.cells:
            return pad
        if pad not in self.cells:
            raise BenchError(f"{self.name} has no pad {pad} that the benches know")
        return self.cells[pad]

    def model_lines(self, environment):
        return [f".include \"{environment['SIGNOFF_HEADER']}\""]

    def sweep_setup(self):
        return []

    def preamble(self, title, environment, diodes):
        """Title, models, netlist and supplies of a deck that plays the kit's transistor pads."""
        raise NotImplementedError

    def nets(self, pad, ports, instance, roles, enabled):
        """Port to net of one instance, with roles naming its c2p, p2c and pad nets."""
        raise NotImplementedError


class Sg13g2(PadKit):
    name = "sg13g2_io"
    spiceinit = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    diodes = True
    enable = "c2p_en"

    def preamble(self, title, environment, diodes):
        return transistor_preamble(title, environment, diodes)

    def nets(self, pad, ports, instance, roles, enabled):
        nets = {name: name for name in ("vss", "vdd", "iovss", "iovdd")}
        nets.update({name: roles[name] for name in ("c2p", "p2c", "pad") if name in roles})
        nets["c2p_en"] = roles.get("high", "vdd") if enabled else roles.get("low", "vss")
        return nets


# Controls of sky130_fd_io__top_gpiov2 as the wrapped pad's Liberty view holds them for
# its OUT to PAD arcs, in strong push-pull (DM = 110)
GPIOV2_TIES = {
    "analog_en": "vss", "analog_pol": "vss", "analog_sel": "vss",
    "dm[2]": "vdd", "dm[1]": "vdd", "dm[0]": "vss",
    "enable_h": "iovdd", "enable_inp_h": "vss", "enable_vdda_h": "iovdd",
    "enable_vddio": "vdd", "enable_vswitch_h": "iovdd", "hld_h_n": "iovdd",
    "hld_ovr": "vss", "ib_mode_sel": "vss", "inp_dis": "vss", "vtrip_sel": "vss",
    "vccd": "vdd", "vcchib": "vdd",
    "vdda": "iovdd", "vddio": "iovdd", "vddio_q": "iovdd", "vswitch": "iovdd",
    "vssa": "vss", "vssd": "vss", "vssio": "iovss", "vssio_q": "iovss",
}
GPIOV2_LOCAL = ("amuxbus_a", "amuxbus_b", "in_h", "pad_a_esd_0_h", "pad_a_esd_1_h",
                "pad_a_noesd_h", "tie_hi_esd", "tie_lo_esd")


class Sky130(PadKit):
    name = "sky130_fd_io"
    spiceinit = "sky130A/libs.tech/ngspice/spinit"
    enable = "oe_n"
    cells = {"sky130_fd_io__top_gpiov2_strong": "sky130_fd_io__top_gpiov2",
             "sky130_fd_io__top_gpiov2_strong_slow": "sky130_fd_io__top_gpiov2"}
    slow = {"sky130_fd_io__top_gpiov2_strong": "vss",
            "sky130_fd_io__top_gpiov2_strong_slow": "vdd"}

    # The strong driver creeps to its DC level with a time constant near 20 ns, and with
    # SLOW high its falling edge at min still moves 250 ns after the stimulus
    stop = 251e-9
    rounds = 40
    slower = {"sky130_fd_io__top_gpiov2_strong_slow": (501e-9, 80)}

    # The tables bench sweeps one instance in each state in turn. Three instances in one
    # deck took about 23 Newton iterations a point against 5, and at max they did not
    # converge at -3.99 V, where the ESD diodes carry amperes.
    states_apart = True
    enable_active_high = False

    def model_lines(self, environment):
        # signoff's header loads libs.tech/combined, which has no bin of the pad's ESD NMOS
        # at W 5.4 um, L 0.6 um, so the older library is loaded at the corner's process
        library = kit_file("sky130A/libs.tech/ngspice/sky130.lib.spice")
        return [f".lib \"{library}\" {environment['SIGNOFF_PROCESS']}",
                f".temp {float(environment['SIGNOFF_TEMP']):g}"]

    def preamble(self, title, environment, diodes):
        if diodes is not None:
            raise BenchError(f"{self.name} takes no diode copy")
        return [
            title,
            *self.model_lines(environment),
            f".include \"{environment['SIGNOFF_NETLIST']}\"",
            "",
            "* supplies",
            "Vvss vss 0 0",
            f"Vvdd vdd 0 {float(environment['SIGNOFF_VDD']):g}",
            "Viovss iovss 0 0",
            f"Viovdd iovdd 0 {float(environment['SIGNOFF_VDDIO']):g}",
            "",
        ]

    def sweep_setup(self):
        # ngspice 45 solves each sweep point afresh in HSPICE compatibility mode, and the
        # mode is cleared only when a script is sourced after the variable is unset
        return ["unset ngbehavior", "echo \"*ng_script\" > clear_compat.cmd", "source clear_compat.cmd"]

    def nets(self, pad, ports, instance, roles, enabled):
        self.cell(pad)
        nets = dict(GPIOV2_TIES)
        nets.update({name: f"{instance}_{name}" for name in GPIOV2_LOCAL})
        nets["slow"] = self.slow[pad]
        nets["out"] = roles["c2p"]
        nets["in"] = roles["p2c"]
        nets["pad"] = roles["pad"]
        nets["oe_n"] = roles.get("low", "vss") if enabled else roles.get("high", "vdd")
        unknown = sorted(set(nets) - set(ports))
        if unknown:
            raise BenchError(f"{self.cell(pad)} has no port {' '.join(unknown)}")
        return nets


KITS = {kit.name: kit for kit in (Sg13g2(), Sky130())}


def pad_kit(name):
    if name not in KITS:
        raise BenchError(f"no kit {name}: the benches know {' and '.join(sorted(KITS))}")
    return KITS[name]
