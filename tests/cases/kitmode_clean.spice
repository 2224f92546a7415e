kit mode case: a deck that leaves the mode alone
v1 a 0 1
r1 a 0 1k
.control
op
.endc
.end
