hairzdac static transfer, all 256 codes
.include ../cells/dac_core.spice
.param dvdd=1.2

* SUPPLIES
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.1
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 0.1
vrefsup refsup 0 {vdd}
iref refsup iref 50u

* CONTROL
* clk held high parks the phases in reset with every latch open, so x shows the static transfer
vclk clk_src 0 {dvdd}
rclk clk_src clk 50
ven en 0 {dvdd}
vhold hold 0 {dvdd}

* CODE
* the sweep source carries the code; each bit reaches its pin through 1 kohm
vcode code 0 0
bt0 t0_s 0 v = {dvdd} * (v(code) > 15.5 ? 1 : 0)
bt1 t1_s 0 v = {dvdd} * (v(code) > 31.5 ? 1 : 0)
bt2 t2_s 0 v = {dvdd} * (v(code) > 47.5 ? 1 : 0)
bt3 t3_s 0 v = {dvdd} * (v(code) > 63.5 ? 1 : 0)
bt4 t4_s 0 v = {dvdd} * (v(code) > 79.5 ? 1 : 0)
bt5 t5_s 0 v = {dvdd} * (v(code) > 95.5 ? 1 : 0)
bt6 t6_s 0 v = {dvdd} * (v(code) > 111.5 ? 1 : 0)
bt7 t7_s 0 v = {dvdd} * (v(code) > 127.5 ? 1 : 0)
bt8 t8_s 0 v = {dvdd} * (v(code) > 143.5 ? 1 : 0)
bt9 t9_s 0 v = {dvdd} * (v(code) > 159.5 ? 1 : 0)
bt10 t10_s 0 v = {dvdd} * (v(code) > 175.5 ? 1 : 0)
bt11 t11_s 0 v = {dvdd} * (v(code) > 191.5 ? 1 : 0)
bt12 t12_s 0 v = {dvdd} * (v(code) > 207.5 ? 1 : 0)
bt13 t13_s 0 v = {dvdd} * (v(code) > 223.5 ? 1 : 0)
bt14 t14_s 0 v = {dvdd} * (v(code) > 239.5 ? 1 : 0)
bb0 b0_s 0 v = {dvdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bb1 b1_s 0 v = {dvdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb2 b2_s 0 v = {dvdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bb3 b3_s 0 v = {dvdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
rt0 t0_s t0 1k
rt1 t1_s t1 1k
rt2 t2_s t2 1k
rt3 t3_s t3 1k
rt4 t4_s t4 1k
rt5 t5_s t5 1k
rt6 t6_s t6 1k
rt7 t7_s t7 1k
rt8 t8_s t8 1k
rt9 t9_s t9 1k
rt10 t10_s t10 1k
rt11 t11_s t11 1k
rt12 t12_s t12 1k
rt13 t13_s t13 1k
rt14 t14_s t14 1k
rb0 b0_s b0 1k
rb1 b1_s b1 1k
rb2 b2_s b2 1k
rb3 b3_s b3 1k

xdut avdd dvdd 0 iref clk en hold en t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 outp outn dac_core
xlp outp 0 cap_cmim w=18.26u l=18.26u
xln outn 0 cap_cmim w=18.26u l=18.26u

.control
save v(xdut.x_p) v(xdut.x_n)
dc vcode 0 255 1
write linearity.raw v(xdut.x_p) v(xdut.x_n)
.endc
.end
