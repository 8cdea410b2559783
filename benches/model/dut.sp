* The kit draws mismatch per instance in netlist order, so xdut comes first and is written
* exactly as in the transistor benches to give every device the same draw as there.
xdut avdd dvdd 0 iref clk en hold en t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 outp outn dac_core
xlp outp 0 cap_cmim w=18.26u l=18.26u
xln outn 0 cap_cmim w=18.26u l=18.26u
