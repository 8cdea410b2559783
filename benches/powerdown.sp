hairzdac power-down entry with the clock running
.include ../cells/dac_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/sequencer_gates.spice
.include guesses/code255.spice
.include guesses/sequencer_run.spice
.param dvdd=1.2

* SUPPLIES
* The pins sit at exactly the corner's levels, where the device-voltage limit is set; a series
* resistance would drop avdd by up to a millivolt at fast.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefsup refsup 0 {vdd}
iref refsup iref 50u

* CLOCK AND CONTROL
* the macro runs for four cycles, then pd rises at 20.6 ns while clk keeps running
vclk clk_a 0 pulse(0 {dvdd} 1n 50p 50p 2.45n 5n)
vclk0 clk_src clk_a pwl(0 {dvdd} 0.85n {dvdd} 0.9n 0)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 20.6n 0 20.7n {dvdd})
rpd pd_src pd 1k
vrst rst_src 0 {dvdd}
rrst rst_src rst_n 1k

* SEQUENCER
* The gate-level netlist starts in RUN from its guesses, since reaching RUN from reset takes
* 120 cycles. ready and ref_en leave the macro and are not loaded here.
xseq dvdd 0 clk pd rst_n bias_en ref_en clk_en hold ready sequencer

* CODE
* full scale held, 100 ps edges, 1 kohm into each pin
acode [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 e0 e1 e2 e3] codes
.model codes d_source(input_file="$ROOT/benches/vectors/wake.vec")
abridge [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 e0 e1 e2 e3] [t0_s t1_s t2_s t3_s t4_s t5_s t6_s t7_s t8_s t9_s t10_s t11_s t12_s t13_s t14_s b0_s b1_s b2_s b3_s] bridge
.model bridge dac_bridge(out_low=0 out_high={dvdd} t_rise=100p t_fall=100p)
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

xdut avdd dvdd 0 iref clk clk_en hold bias_en t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 outp outn dac_core
xlp outp 0 cap_cmim w=18.26u l=18.26u
xln outn 0 cap_cmim w=18.26u l=18.26u

.control
* a 250 ps cap on the step: the current reads within 0.3% and the device voltage within 30 uV
* of a 50 ps cap at fast
tran 50p 400n 0 250p
write bench.raw
.endc
.end
