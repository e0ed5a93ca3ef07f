* a file with a netlist cell beside one of its own
.subckt power pg ng damp sw vout pvdd vss
.ends power
.subckt spare a b
.ends spare
