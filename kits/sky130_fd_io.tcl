# Kit description of sky130_fd_io
#
# A Tcl dict. Paths of the kit are relative to $PDK_ROOT/<pdk>, the limits file to the
# project. Text fields may hold {vdd} and {vddio}, which each deck fills at its corner.
# The corner's vdd is VCCD.

name sky130_fd_io
pdk sky130A
manufacturer {SkyWater SKY130 open PDK (sky130_fd_io)}

# Prefix that a pad's IBIS signal name drops
signal sky130_fd_io__top_
limits signoff/sky130_fd_io.limits.toml

# The combined library under libs.tech/combined can't run the gpiov2: its ESD NMOS has a
# single bin from W = 17.5 um, and the pad holds one at W = 5.4 um, L = 0.6 um. The older
# library below carries the kit's per-process ESD models, which have that bin.
spiceinit libs.tech/ngspice/spinit
models libs.tech/ngspice
netlist libs.ref/sky130_fd_io/spice/sky130_fd_io.spice
liberty libs.ref/sky130_fd_io/lib

# Shipped Liberty view of a corner, as for sg13g2_io
view {
    pattern {sky130_ef_io__gpiov2_pad_wrapped_{speed}_{speed}_{temp}C_{vdd}_{vddio}.lib}
    speed {tt tt ss ss ff ff}
    vdd {%.2f . v}
    vddio {%.2f . v}
    temp {%03.0f - n}
    cell sky130_ef_io__gpiov2_pad_wrapped
    pin PAD
}

libraries {
    tt {{.lib {models}/sky130.lib.spice tt}}
    ss {{.lib {models}/sky130.lib.spice ss}}
    ff {{.lib {models}/sky130.lib.spice ff}}
    sf {{.lib {models}/sky130.lib.spice sf}}
    fs {{.lib {models}/sky130.lib.spice fs}}
}

supplies {* supplies: VDDA, VDDIO_Q and VSWITCH sit on the VDDIO net and VCCHIB on the VCCD
* net, as the voltage map of the wrapped pad's Liberty view gives them
Vvdd vdd 0 {vdd}
Viovdd iovdd 0 {vddio}}

# Control lines of the DC decks ahead of their first sweep. The kit's spinit sets HSPICE
# compatibility (ngbehavior=hsa), which the netlist and models need when they are read,
# but in that mode ngspice 45 starts every point of a DC sweep afresh, at about 70 Newton
# iterations a point. Unsetting the variable clears the mode only when a file is sourced
# after it, so the deck writes an empty script and sources it. Each point then starts
# from the one before, as in the sg13g2_io decks.
sweeps {
    {* clear HSPICE compatibility for the sweeps, which then start each point from the last}
    {unset ngbehavior}
    {echo "*ng_script" > clear_compat.cmd}
    {source clear_compat.cmd}
}

# The decks load the kit's models unchanged, so there is no diode copy
diodes none

# Notes of the IBIS file that belong to this kit
notes {
    {The decks load the kit's libs.tech/ngspice/sky130.lib.spice, because the combined library has no bin of the ESD NMOS at W 5.4 um, L 0.6 um that the pad holds. The DC sweeps run with the kit's HSPICE compatibility cleared once the circuit is loaded, so that each point starts from the one before.}
}

# OE_N is the deck's enable net c2p_en, so the driver is on with it low
enable {on 0 off {{vdd}}}

transient {window 250e-9 rounds 60 gap 250e-9 tail 250.1e-9}

sweep {start -4.2 stop 7.2 step 0.01}
grid {low -3.6 high 7.2}
input {start 0.4 stop 2.4 step 0.001}

# Ports of sky130_fd_io__top_gpiov2 in the netlist's order, each on a deck net. The
# controls are held as the wrapped pad's Liberty view holds them for its arcs (ENABLE_H,
# HLD_H_N, ENABLE_VDDA_H, ENABLE_VSWITCH_H and ENABLE_VDDIO high, ENABLE_INP_H, INP_DIS,
# HLD_OVR, VTRIP_SEL, IB_MODE_SEL and the analog controls low), with DM = 110 for the
# strong push-pull mode. Nets that begin with ~ belong to one instance. A pad's own
# transient replaces the kit's window and rounds for its single-edge runs.
pads {
    sky130_fd_io__top_gpiov2_strong {
        cell sky130_fd_io__top_gpiov2 kind io rated none
        ports {
            ~amuxbus_a ~amuxbus_b 0 0 0
            vdd vdd 0
            iovdd 0 iovdd vdd iovdd iovdd
            0 0
            p2c ~in_h
            0 c2p_en c2p pad
            ~pad_a_esd_0_h ~pad_a_esd_1_h ~pad_a_noesd_h
            0
            ~tie_hi_esd ~tie_lo_esd
            vdd vdd iovdd iovdd iovdd
            0 0 0 0
            iovdd 0
        }
    }
    sky130_fd_io__top_gpiov2_strong_slow {
        cell sky130_fd_io__top_gpiov2 kind io rated none
        # At min the falling edge into 50 ohm to VDDIO still moved 36 mV in the last 20 ns
        # of a 250 ns window, so this model waits 500 ns after each edge
        transient {window 500e-9 rounds 120}
        ports {
            ~amuxbus_a ~amuxbus_b 0 0 0
            vdd vdd 0
            iovdd 0 iovdd vdd iovdd iovdd
            0 0
            p2c ~in_h
            0 c2p_en c2p pad
            ~pad_a_esd_0_h ~pad_a_esd_1_h ~pad_a_noesd_h
            vdd
            ~tie_hi_esd ~tie_lo_esd
            vdd vdd iovdd iovdd iovdd
            0 0 0 0
            iovdd 0
        }
    }
}
