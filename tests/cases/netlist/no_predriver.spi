* output pad with no predriver, for the driver-off variant
.subckt sg13g2_GateLevelUpInv vdd vss iovdd core ngate pgate
.ends sg13g2_GateLevelUpInv
.subckt sg13g2_IOPadOut16mA vss vdd iovss iovdd c2p pad
Xnclamp iovss iovdd pad ngate sg13g2_Clamp_N8N8D
Xpclamp iovss iovdd pad pgate sg13g2_Clamp_P8N8D
.ends sg13g2_IOPadOut16mA
