divider with a cell that is not defined
v1 in 0 4
x1 in mid nocell
r2 mid 0 3k
.control
op
print v(mid)
.endc
.end
