static transfer against ngspice, codes 0 to 255 held 3 ns each
acode [d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_b0 d_b1 d_b2 d_b3] codes
.model codes d_source(input_file="linearity.vec")
abridge [d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_b0 d_b1 d_b2 d_b3] [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3] bridge
.model bridge dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
xdut t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 ramp

.subckt ramp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
* 4 mV per code on each side, with the t7 cell 1.2 mV heavy on x_p only
bp x_p 0 v = 0.05 + 0.064*(v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6) + v(t7) + v(t8) + v(t9) + v(t10) + v(t11) + v(t12) + v(t13) + v(t14))
+ + 0.004*v(b0) + 0.008*v(b1) + 0.016*v(b2) + 0.032*v(b3) + 0.0012*v(t7)
bn x_n 0 v = 1.07 - 0.064*(v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6) + v(t7) + v(t8) + v(t9) + v(t10) + v(t11) + v(t12) + v(t13) + v(t14))
+ - 0.004*v(b0) - 0.008*v(b1) - 0.016*v(b2) - 0.032*v(b3)
rp x_p 0 1k
rn x_n 0 1k
.ends

.control
set num_threads=1
tran 100p 769.3n
write linearity.raw v(xdut.x_p) v(xdut.x_n)
.endc
.end
