hairzdac wake-up from power-down, sequencer included
.include ../cells/dac_core.spice
.include ../cells/hairzdac.spice
.param dvdd=1.2

* SUPPLIES
* The pins sit at exactly the corner's levels, where the device-voltage limit is set; a series
* resistance would drop avdd by up to a millivolt at fast.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* The outside reference restarts at most 200 ns after ref_en rises; it is stopped until
* 225 ns, which is pd release plus the synchroniser plus that restart time.
vrefsup refsup 0 {vdd}
iref refsup iref pwl(0 0 225n 0 235n 50u)

* POWER-DOWN GUESSES
* pd is high at time zero, so the operating point is the power-down state. Without these
* guesses it failed every fallback at slow, gmin and source stepping included. The levels are
* the slow corner's and serve the others as guesses: written as expressions of vdd, the same
* guesses did not help at slow.
.nodeset v(xdut.xcore.vdrv)=0
.nodeset v(xdut.xcore.vboot)=0
.nodeset v(xdut.xcore.vlow)=0
.nodeset v(xdut.xcore.vdrv_rz)=0
.nodeset v(xdut.xcore.xbias.en_h)=0
.nodeset v(xdut.xcore.xbias.en_hb)=2.92
.nodeset v(xdut.xcore.xbias.en_l)=1.08
.nodeset v(xdut.xcore.xbias.en_s)=0
.nodeset v(xdut.xcore.xbias.gfol)=0
.nodeset v(xdut.xcore.vbp)=2.97
.nodeset v(xdut.xcore.vbleed)=2.97
.nodeset v(xdut.xcore.vcs)=1.08
* Each cell's shifter, edge buffers and steering drivers run from vdrv, which is 0 V in
* power-down, so no device sets their nodes and leakage alone decides them. Without these guesses
* the operating point at slow failed every fallback once, when the pins had 0.1 ohm in series.
.nodeset v(xdut.xcore.xt0.ls)=0 v(xdut.xcore.xt0.ls_b)=0 v(xdut.xcore.xt0.a)=0 v(xdut.xcore.xt0.a_b)=0
.nodeset v(xdut.xcore.xt0.c)=0 v(xdut.xcore.xt0.c_b)=0 v(xdut.xcore.xt0.gp)=0 v(xdut.xcore.xt0.gn)=0
.nodeset v(xdut.xcore.xt1.ls)=0 v(xdut.xcore.xt1.ls_b)=0 v(xdut.xcore.xt1.a)=0 v(xdut.xcore.xt1.a_b)=0
.nodeset v(xdut.xcore.xt1.c)=0 v(xdut.xcore.xt1.c_b)=0 v(xdut.xcore.xt1.gp)=0 v(xdut.xcore.xt1.gn)=0
.nodeset v(xdut.xcore.xt2.ls)=0 v(xdut.xcore.xt2.ls_b)=0 v(xdut.xcore.xt2.a)=0 v(xdut.xcore.xt2.a_b)=0
.nodeset v(xdut.xcore.xt2.c)=0 v(xdut.xcore.xt2.c_b)=0 v(xdut.xcore.xt2.gp)=0 v(xdut.xcore.xt2.gn)=0
.nodeset v(xdut.xcore.xt3.ls)=0 v(xdut.xcore.xt3.ls_b)=0 v(xdut.xcore.xt3.a)=0 v(xdut.xcore.xt3.a_b)=0
.nodeset v(xdut.xcore.xt3.c)=0 v(xdut.xcore.xt3.c_b)=0 v(xdut.xcore.xt3.gp)=0 v(xdut.xcore.xt3.gn)=0
.nodeset v(xdut.xcore.xt4.ls)=0 v(xdut.xcore.xt4.ls_b)=0 v(xdut.xcore.xt4.a)=0 v(xdut.xcore.xt4.a_b)=0
.nodeset v(xdut.xcore.xt4.c)=0 v(xdut.xcore.xt4.c_b)=0 v(xdut.xcore.xt4.gp)=0 v(xdut.xcore.xt4.gn)=0
.nodeset v(xdut.xcore.xt5.ls)=0 v(xdut.xcore.xt5.ls_b)=0 v(xdut.xcore.xt5.a)=0 v(xdut.xcore.xt5.a_b)=0
.nodeset v(xdut.xcore.xt5.c)=0 v(xdut.xcore.xt5.c_b)=0 v(xdut.xcore.xt5.gp)=0 v(xdut.xcore.xt5.gn)=0
.nodeset v(xdut.xcore.xt6.ls)=0 v(xdut.xcore.xt6.ls_b)=0 v(xdut.xcore.xt6.a)=0 v(xdut.xcore.xt6.a_b)=0
.nodeset v(xdut.xcore.xt6.c)=0 v(xdut.xcore.xt6.c_b)=0 v(xdut.xcore.xt6.gp)=0 v(xdut.xcore.xt6.gn)=0
.nodeset v(xdut.xcore.xt7.ls)=0 v(xdut.xcore.xt7.ls_b)=0 v(xdut.xcore.xt7.a)=0 v(xdut.xcore.xt7.a_b)=0
.nodeset v(xdut.xcore.xt7.c)=0 v(xdut.xcore.xt7.c_b)=0 v(xdut.xcore.xt7.gp)=0 v(xdut.xcore.xt7.gn)=0
.nodeset v(xdut.xcore.xt8.ls)=0 v(xdut.xcore.xt8.ls_b)=0 v(xdut.xcore.xt8.a)=0 v(xdut.xcore.xt8.a_b)=0
.nodeset v(xdut.xcore.xt8.c)=0 v(xdut.xcore.xt8.c_b)=0 v(xdut.xcore.xt8.gp)=0 v(xdut.xcore.xt8.gn)=0
.nodeset v(xdut.xcore.xt9.ls)=0 v(xdut.xcore.xt9.ls_b)=0 v(xdut.xcore.xt9.a)=0 v(xdut.xcore.xt9.a_b)=0
.nodeset v(xdut.xcore.xt9.c)=0 v(xdut.xcore.xt9.c_b)=0 v(xdut.xcore.xt9.gp)=0 v(xdut.xcore.xt9.gn)=0
.nodeset v(xdut.xcore.xt10.ls)=0 v(xdut.xcore.xt10.ls_b)=0 v(xdut.xcore.xt10.a)=0 v(xdut.xcore.xt10.a_b)=0
.nodeset v(xdut.xcore.xt10.c)=0 v(xdut.xcore.xt10.c_b)=0 v(xdut.xcore.xt10.gp)=0 v(xdut.xcore.xt10.gn)=0
.nodeset v(xdut.xcore.xt11.ls)=0 v(xdut.xcore.xt11.ls_b)=0 v(xdut.xcore.xt11.a)=0 v(xdut.xcore.xt11.a_b)=0
.nodeset v(xdut.xcore.xt11.c)=0 v(xdut.xcore.xt11.c_b)=0 v(xdut.xcore.xt11.gp)=0 v(xdut.xcore.xt11.gn)=0
.nodeset v(xdut.xcore.xt12.ls)=0 v(xdut.xcore.xt12.ls_b)=0 v(xdut.xcore.xt12.a)=0 v(xdut.xcore.xt12.a_b)=0
.nodeset v(xdut.xcore.xt12.c)=0 v(xdut.xcore.xt12.c_b)=0 v(xdut.xcore.xt12.gp)=0 v(xdut.xcore.xt12.gn)=0
.nodeset v(xdut.xcore.xt13.ls)=0 v(xdut.xcore.xt13.ls_b)=0 v(xdut.xcore.xt13.a)=0 v(xdut.xcore.xt13.a_b)=0
.nodeset v(xdut.xcore.xt13.c)=0 v(xdut.xcore.xt13.c_b)=0 v(xdut.xcore.xt13.gp)=0 v(xdut.xcore.xt13.gn)=0
.nodeset v(xdut.xcore.xt14.ls)=0 v(xdut.xcore.xt14.ls_b)=0 v(xdut.xcore.xt14.a)=0 v(xdut.xcore.xt14.a_b)=0
.nodeset v(xdut.xcore.xt14.c)=0 v(xdut.xcore.xt14.c_b)=0 v(xdut.xcore.xt14.gp)=0 v(xdut.xcore.xt14.gn)=0
.nodeset v(xdut.xcore.xb0.ls)=0 v(xdut.xcore.xb0.ls_b)=0 v(xdut.xcore.xb0.a)=0 v(xdut.xcore.xb0.a_b)=0
.nodeset v(xdut.xcore.xb0.c)=0 v(xdut.xcore.xb0.c_b)=0 v(xdut.xcore.xb0.gp)=0 v(xdut.xcore.xb0.gn)=0
.nodeset v(xdut.xcore.xb1.ls)=0 v(xdut.xcore.xb1.ls_b)=0 v(xdut.xcore.xb1.a)=0 v(xdut.xcore.xb1.a_b)=0
.nodeset v(xdut.xcore.xb1.c)=0 v(xdut.xcore.xb1.c_b)=0 v(xdut.xcore.xb1.gp)=0 v(xdut.xcore.xb1.gn)=0
.nodeset v(xdut.xcore.xb2.ls)=0 v(xdut.xcore.xb2.ls_b)=0 v(xdut.xcore.xb2.a)=0 v(xdut.xcore.xb2.a_b)=0
.nodeset v(xdut.xcore.xb2.c)=0 v(xdut.xcore.xb2.c_b)=0 v(xdut.xcore.xb2.gp)=0 v(xdut.xcore.xb2.gn)=0
.nodeset v(xdut.xcore.xb3.ls)=0 v(xdut.xcore.xb3.ls_b)=0 v(xdut.xcore.xb3.a)=0 v(xdut.xcore.xb3.a_b)=0
.nodeset v(xdut.xcore.xb3.c)=0 v(xdut.xcore.xb3.c_b)=0 v(xdut.xcore.xb3.gp)=0 v(xdut.xcore.xb3.gn)=0

* CLOCK AND CONTROL
* pd is released at 10.4 ns; rst_n stays high
vclk clk_a 0 pulse(0 {dvdd} 1n 50p 50p 2.45n 5n)
vclk0 clk_src clk_a pwl(0 {dvdd} 0.85n {dvdd} 0.9n 0)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {dvdd} 10.4n {dvdd} 10.5n 0)
rpd pd_src pd 1k
vrst rst_src 0 {dvdd}
rrst rst_src rst_n 1k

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

xdut avdd dvdd 0 iref clk pd rst_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 outp outn ready ref_en hairzdac
xlp outp 0 cap_cmim w=18.26u l=18.26u
xln outn 0 cap_cmim w=18.26u l=18.26u

.control
* The sequencer holds the output for most of the run, where a 250 ps cap on the step is enough.
* The run goes on 20 periods past release plus 1 us, which give the settled level.
tran 50p 1115n 0 250p
write bench.raw
.endc
.end
