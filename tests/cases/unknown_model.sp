* transistor with a model the kit does not have
V1 in 0 1
M1 in in 0 0 nokit_nmos w=1u l=1u

.control
op
print i(V1)
.endc
.end
