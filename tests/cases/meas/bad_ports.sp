port count mismatch
.subckt pair a b
r1 a b 1k
.ends
x1 n1 n2 n3 pair
.end
