floating node: a current into a capacitor has no DC solution
i1    0  node  1u
c1    node  0  1n
vref  ref   0  1
rref  ref   0  1k

.control
op
print v(ref)
.endc

.end
