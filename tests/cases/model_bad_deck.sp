deck that ngspice rejects
v1 a 0 1
r1 a 0 nosuchvalue
.control
op
.endc
.end
