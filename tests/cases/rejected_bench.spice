* Bench that ngspice rejects, a transistor of a model that no library holds
vone a 0 1
mbad a a 0 0 nosuchmodel w=1u l=1u

.control
op
print v(a)
.endc
.end
