hierarchy and node names against ngspice
.include hier_cells.spice

vavdd avdd_src 0 pwl(0 2.0 13n 2.0 14n 2.6 14.5n 2.0)
vbulk nbulk 0 dc -0.5
vin in 0 pwl(0 0 1n 0 2n 1 10n 1 11n 0)
xdut avdd_src in nbulk out dut_top

.control
set num_threads=1
tran 10p 20n
write bench.raw
set filetype=ascii
write bench_ascii.raw
.endc
.end
