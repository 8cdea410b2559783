flattening cases
.lib cornerMOShv.lib mos_tt
.include flat_cells.spice
.global vsub
.param unit=1u

VAVDD avdd 0 3.3
iref 0 bias 50u
bctl ctl 0 v = v(avdd) / 2
ebuf buf 0 avdd 0 1
abridge [d0] [a0] dac1
XDUT avdd bias out GND core params: units=16
q1 avdd bias out vsub npn 2.0
rload out 0 100 ; load
+ tc1=0
.control
r9 a b 1k
run
.endc
.end
r10 c d 1k
