.subckt load a b params: r=1k
R1 a MID {r}
c1 mid b 10f   $ small, so out follows vdd
.ends

.subckt inv vdd in nb out
m1 out in 0 nb nch w=1u l=1u
+ as=1p ad=1p ps=4u pd=4u
r2 vdd out 10k ; pull-up
x1 out gnd load r=2k
.ends

.subckt dut_top vdd in nb out
xinv vdd in nb out inv
d1 0 vdd dio
c2 vdd nb 1f
.ends

.model nch nmos level=1 vto=0.5 kp=100u
.model dio d
