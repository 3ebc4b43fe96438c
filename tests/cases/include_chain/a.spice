* rc stage, its values in b.spice
.include b.spice

.subckt rc in out
r1 in out {r_stage}
c1 out 0 {c_stage}
.ends
