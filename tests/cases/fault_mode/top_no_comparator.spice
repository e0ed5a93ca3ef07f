* a top level without the zero comparator
.subckt ticos pvdd avdd vss
xctrl eout pout zout avdd vss ctrl
.ends ticos
