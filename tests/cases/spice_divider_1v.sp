divider to 1 V
v1 in 0 4
r1 in mid 3k
r2 mid 0 1k
.control
op
print v(mid)
.endc
.end
