* raw reader known answer: a 0 to 1 V ramp and a 2 V sine
vramp ramp 0 pwl(0 0 1u 1)
vsine sine 0 sin(0 2 5meg)
rramp ramp 0 1k
rsine sine 0 1k
.tran 1n 1u
.control
set num_threads=1
run
let iramp = i(vramp)
write known.raw v(ramp) v(sine) iramp
.endc
.end
