* Written here for the paths bench tests: an output pad with no sg13g2_IOPadIn beside it
.subckt sg13g2_IOPadOut30mA vss vdd iovss iovdd c2p pad
Rpad pad iovss 1k
.ends sg13g2_IOPadOut30mA
