.subckt core vdd bias out vss units=1
xsw vdd bias tail vss
+ sg13_hv_pmos w={2*unit} l=0.45u $ steering switch
xres out vss vsub rppd w=0.5u l=1u
xunit vdd tail out leaf
.ends core

.subckt leaf a b c
XCAP a c cap_cmim w=5u l=5u
xnn b a c mystery
D1 b 0 dmod
.ends
