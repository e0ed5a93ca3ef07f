* the comparator's instance names zout on two pins
.subckt ticos pvdd avdd vss
xzc sw vcal sel_h t4 t3 t2 t1 t0 zout zout izc avdd vss zc
.ends ticos
