subcircuit without an end
.subckt open a b
r1 a b 1k
x1 a b open
.end
