* Bench whose ngspice run is killed by a signal
vone a 0 1

.control
op
shell kill -9 $$
print v(a)
.endc
.end
