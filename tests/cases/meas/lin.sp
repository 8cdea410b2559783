static sweep against ngspice
vcode code 0 0
xdut code ramp

.subckt ramp code
* 4 mV per code, with a step of 0.3 LSB at midscale
bp x_p 0 v = 0.004*v(code) + 0.0012*(v(code) > 127.5)
rp x_p 0 1k
vn x_n 0 0.05
.ends

.control
set num_threads=1
dc vcode 0 255 1
write linearity.raw
.endc
.end
