divider to 3 V
v1 in 0 4
r1 in mid 1k
r2 mid 0 3k
.control
op
print v(mid)
.endc
.end
