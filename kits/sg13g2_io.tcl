# Kit description of sg13g2_io
#
# A Tcl dict. Paths of the kit are relative to $PDK_ROOT/<pdk>, the limits file to the
# project. Text fields may hold {vdd} and {vddio}, which each deck fills at its corner.

name sg13g2_io
pdk ihp-sg13g2
manufacturer {IHP open PDK (sg13g2_io)}

# Prefix that a pad's IBIS signal name drops
signal sg13g2_IOPad
limits signoff/sg13g2_io.limits.toml

spiceinit libs.tech/ngspice/.spiceinit
models libs.tech/ngspice/models
netlist libs.ref/sg13g2_io/spice/sg13g2_io.spi
liberty libs.ref/sg13g2_io/lib

# Shipped Liberty view of a corner: the pattern's fields are formatted, and a decimal
# point or minus sign mapped, as each field's entry gives
view {
    pattern {sg13g2_io_{speed}_{vdd}V_{vddio}V_{temp}C.lib}
    speed {tt typ ss slow ff fast}
    vdd {%g . p}
    vddio {%.1f . p}
    temp {%g - m}
}

libraries {
    tt {
        {.lib {models}/cornerMOSlv.lib mos_tt}
        {.lib {models}/cornerMOShv.lib mos_tt}
        {.lib {models}/cornerDIO.lib dio_tt}
        {.lib {models}/cornerRES.lib res_typ}
    }
    ss {
        {.lib {models}/cornerMOSlv.lib mos_ss}
        {.lib {models}/cornerMOShv.lib mos_ss}
        {.lib {models}/cornerDIO.lib dio_ss}
        {.lib {models}/cornerRES.lib res_typ}
    }
    ff {
        {.lib {models}/cornerMOSlv.lib mos_ff}
        {.lib {models}/cornerMOShv.lib mos_ff}
        {.lib {models}/cornerDIO.lib dio_ff}
        {.lib {models}/cornerRES.lib res_typ}
    }
    sf {
        {.lib {models}/cornerMOSlv.lib mos_sf}
        {.lib {models}/cornerMOShv.lib mos_sf}
        {.lib {models}/cornerDIO.lib dio_tt}
        {.lib {models}/cornerRES.lib res_typ}
    }
    fs {
        {.lib {models}/cornerMOSlv.lib mos_fs}
        {.lib {models}/cornerMOShv.lib mos_fs}
        {.lib {models}/cornerDIO.lib dio_tt}
        {.lib {models}/cornerRES.lib res_typ}
    }
}

supplies {* The kit leaves sub!, the body of the rppd resistors in the I/O pads' input
* protection, unconnected, and that floating node makes the DC matrix singular.
.global sub!
Vsub sub! 0 0

* supplies
Vvss vss 0 0
Viovss iovss 0 0
Vvdd vdd 0 {vdd}
Viovdd iovdd 0 {vddio}}

# Output pads have no enable: their driver-off variant holds the output gates off in
# place of this predriver. The transient decks load a copy of this diode library whose
# antenna diodes have no transit time.
predriver sg13g2_GateLevelUpInv
diodes {file libs.tech/ngspice/models/diodes.lib models {dantenna dpantenna}}

# Levels of the deck's enable net c2p_en with the driver on and off
enable {on {{vdd}} off 0}

# Transient window after the stimulus edge, stall rule rounds, and the paired transient's
# gap between its edges and tail after the falling one, in seconds
transient {window 10e-9 rounds 6 gap 10e-9 tail 10.1e-9}

sweep {start -4.2 stop 7.2 step 0.01}
grid {low -3.6 high 7.2}
input {start 0.4 stop 0.8 step 0.00025}

pads {
    sg13g2_IOPadOut4mA {kind output rated 4e-3 ports {vss vdd iovss iovdd c2p pad}}
    sg13g2_IOPadOut16mA {kind output rated 16e-3 ports {vss vdd iovss iovdd c2p pad}}
    sg13g2_IOPadOut30mA {kind output rated 30e-3 ports {vss vdd iovss iovdd c2p pad}}
    sg13g2_IOPadTriOut4mA {kind 3-state rated 4e-3 ports {vss vdd iovss iovdd c2p c2p_en pad}}
    sg13g2_IOPadTriOut16mA {kind 3-state rated 16e-3 ports {vss vdd iovss iovdd c2p c2p_en pad}}
    sg13g2_IOPadTriOut30mA {kind 3-state rated 30e-3 ports {vss vdd iovss iovdd c2p c2p_en pad}}
    sg13g2_IOPadInOut4mA {kind io rated 4e-3 ports {vss vdd iovss iovdd p2c c2p c2p_en pad}}
    sg13g2_IOPadInOut16mA {kind io rated 16e-3 ports {vss vdd iovss iovdd p2c c2p c2p_en pad}}
    sg13g2_IOPadInOut30mA {kind io rated 30e-3 ports {vss vdd iovss iovdd p2c c2p c2p_en pad}}
}
