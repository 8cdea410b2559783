stand-in for a transient testbench of dac_core
.include cells.spice

vavdd avdd_src 0 3.3
vdvdd dvdd_src 0 1.2
vclk clk 0 pulse(0 1.2 1n 20p 20p 2.48n 5n)
xdut avdd_src dvdd_src clk outp outn dac_core

.control
set num_threads=1
tran 5p 100n
write bench.raw
.endc
.end
