hairzdac code steps through the whole circuit
.include ../cells/dac_core.spice
.include guesses/code0.spice
.param dvdd=1.2

* SUPPLIES
* The pins sit at exactly the corner's levels, where the device-voltage limit is set. The
* operating point is solved through 0.1 ohm in series, as the guesses were: with the sources
* straight on the pins gmin and source stepping failed at slow, and the transient start left the
* outputs swapped. Switches short those resistors 0.3 ns into the run, before the first clock
* edge, and from then on the pins sit within 10 uV of the sources.
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.1
sravdd avdd_src avdd short 0 short_supply
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 0.1
srdvdd dvdd_src dvdd short 0 short_supply
vshort short 0 pwl(0 0 0.2n 0 0.3n 1)
.model short_supply sw(vt=0.5 vh=0.1 ron=1m roff=1e12)
vrefsup refsup 0 {vdd}
iref refsup iref 50u

* CLOCK AND CONTROL
* clk starts high, so that the operating point has the phases in reset and every latch open.
* Its low time before the first rising edge at 1 ns is kept too short to open a track phase.
vclk clk_a 0 pulse(0 {dvdd} 1n 50p 50p 2.45n 5n)
vclk0 clk_src clk_a pwl(0 {dvdd} 0.85n {dvdd} 0.9n 0)
rclk clk_src clk 50
ven en 0 {dvdd}
vhold hold 0 0

* CODE
* launched 0.3 ns after each rising clk edge, 100 ps edges, 1 kohm into each pin
acode [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 e0 e1 e2 e3] codes
.model codes d_source(input_file="$ROOT/benches/vectors/steps.vec")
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

xdut avdd dvdd 0 iref clk en hold en t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 outp outn dac_core
xlp outp 0 cap_cmim w=18.26u l=18.26u
xln outn 0 cap_cmim w=18.26u l=18.26u

* SWITCH THRESHOLD
* A copy of the RZ switch at zero source-bulk voltage, whose model threshold the post reads as
* the level at which a switch starts to conduct.
vvth_gate vth_gate 0 0.8
vvth_drain vth_drain 0 0.05
xvth vth_drain vth_gate 0 0 sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u

* LOAD REPLICAS
* The output current is read as the current of a copy of each load resistor (rz_load's rppd,
* same geometry) held at its load's voltage, so it follows the corner's sheet resistance (10%
* at wcs and bcs) and needs no source inside the macro. In a mismatch sample each copy draws
* its own mismatch, not its load's, so the figure there holds only to the resistors' matching.
eload_p load_p 0 xdut.x_p 0 1
vload_p load_p load_pr 0
xload_p load_pr 0 0 rppd w=10u l=3.58u
eload_n load_n 0 xdut.x_n 0 1
vload_n load_n load_nr 0
xload_n load_nr 0 0 rppd w=10u l=3.58u

.control
save all @n.xvth.nsg13_hv_nmos[vth]
tran 50p 96n
write bench.raw
.endc
.end
