hairzdac 64-sample sine through the whole circuit
.include ../cells/dac_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include guesses/code19.spice
.param dvdd=1.2

* SUPPLIES
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.1
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 0.1
vrefsup refsup 0 {vdd}
iref refsup iref 50u

* CLOCK AND CONTROL
* clk starts high, so that the operating point has the phases in reset and every latch open.
* Its low time before the first rising edge at 1 ns is kept too short to open a track phase.
* The top level wires clk and the code pins straight to dac_core. The bench drives them as the
* driver assumed ahead of those pins does: clk through a kit buffer of drive 4, and the codes
* through kit buffers of drive 1, each launched 0.5 ns after the rising clk edge at the source,
* the latest launch that the datasheet allows. The buffers sit on a supply of their own, so that
* the power figure is the macro's.
vdrive drive 0 {dvdd}
vclk clk_a 0 pulse(0 {dvdd} 1n 50p 50p 2.45n 5n)
vclk0 clk_src clk_a pwl(0 {dvdd} 0.85n {dvdd} 0.9n 0)
ven en 0 {dvdd}
vhold hold 0 0

* CODE
acode [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 e0 e1 e2 e3] codes
.model codes d_source(input_file="$ROOT/benches/vectors/sine.vec")
* The bridges give their outputs' undefined level in the operating point, so the pins high at
* the first code (19: t0, b0 and b1) take a bridge whose undefined level is high, and the rest
* one whose undefined level is low, which sets every buffer at a rail.
abridge_high [d0 e0 e1] [t0_s b0_s b1_s] bridge_high
abridge_low [d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 e2 e3] [t1_s t2_s t3_s t4_s t5_s t6_s t7_s t8_s t9_s t10_s t11_s t12_s t13_s t14_s b2_s b3_s] bridge_low
.model bridge_high dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd} t_rise=100p t_fall=100p)
.model bridge_low dac_bridge(out_low=0 out_high={dvdd} out_undef=0 t_rise=100p t_fall=100p)

xdut avdd dvdd 0 iref clk en hold en t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 outp outn dac_core
xlp outp 0 cap_cmim w=18.26u l=18.26u
xln outn 0 cap_cmim w=18.26u l=18.26u

* BUFFERS
* placed after xdut, because the kit draws mismatch per instance in netlist order and the
* model's block runs draw dac_core's devices as they come first
xclk_buffer clk clk_src drive 0 sg13g2_buf_4
xt0_buffer t0 t0_s drive 0 sg13g2_buf_1
xt1_buffer t1 t1_s drive 0 sg13g2_buf_1
xt2_buffer t2 t2_s drive 0 sg13g2_buf_1
xt3_buffer t3 t3_s drive 0 sg13g2_buf_1
xt4_buffer t4 t4_s drive 0 sg13g2_buf_1
xt5_buffer t5 t5_s drive 0 sg13g2_buf_1
xt6_buffer t6 t6_s drive 0 sg13g2_buf_1
xt7_buffer t7 t7_s drive 0 sg13g2_buf_1
xt8_buffer t8 t8_s drive 0 sg13g2_buf_1
xt9_buffer t9 t9_s drive 0 sg13g2_buf_1
xt10_buffer t10 t10_s drive 0 sg13g2_buf_1
xt11_buffer t11 t11_s drive 0 sg13g2_buf_1
xt12_buffer t12 t12_s drive 0 sg13g2_buf_1
xt13_buffer t13 t13_s drive 0 sg13g2_buf_1
xt14_buffer t14 t14_s drive 0 sg13g2_buf_1
xb0_buffer b0 b0_s drive 0 sg13g2_buf_1
xb1_buffer b1 b1_s drive 0 sg13g2_buf_1
xb2_buffer b2 b2_s drive 0 sg13g2_buf_1
xb3_buffer b3 b3_s drive 0 sg13g2_buf_1

* only what the post reads, to keep the raw file small
.control
save v(outp) v(outn) v(clk) v(xdut.xrz.gtp) v(xdut.xrz.grp) v(avdd_src) v(dvdd_src) i(vavdd) i(vdvdd)
tran 10p 446.2n
write bench.raw
.endc
.end
