* {title}
{libraries}
.include {netlist}
{options}
.temp {temp}

* The kit leaves sub!, the body of the rppd resistors in the I/O pads' input
* protection, unconnected, and that floating node makes the DC matrix singular.
.global sub!
Vsub sub! 0 0

* supplies
Vvss vss 0 0
Viovss iovss 0 0
Vvdd vdd 0 {vdd}
Viovdd iovdd 0 {vddio}

* driver inputs
Vc2p c2p 0 0
Ven c2p_en 0 {vdd}

* pad under test
Vpad pad 0 0
{device}

.control
set num_threads=1
set filetype=binary
dc Vpad {vstart} {vstop} {vstep}
write low.raw i(Vpad)
alter Vc2p dc={vdd}
dc Vpad {vstart} {vstop} {vstep}
write high.raw i(Vpad)
{zsweep}
write z.raw {zvectors}
quit 0
.endc
.end
