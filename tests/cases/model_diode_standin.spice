* Stand-in for the power stage: sw sits 0.5 V plus 2 ohm below vss
.subckt power pg ng damp sw vout pvdd vss
vdrop vss drop 0.5
rdrop drop sw 2
.ends power
