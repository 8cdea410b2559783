* SUPPLIES
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.1
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 0.1
vrefsup refsup 0 {vdd}
iref refsup iref 50u

* CLOCK AND CONTROL
* clk held high parks the phases in reset with every latch open
vclk clk_src 0 {dvdd}
rclk clk_src clk 50
ven en 0 {dvdd}
vhold hold 0 0

* CODE
* code 0, so every cell steers to sum_n
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0
vt8 t8 0 0
vt9 t9 0 0
vt10 t10 0 0
vt11 t11 0 0
vt12 t12 0 0
vt13 t13 0 0
vt14 t14 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* NOISE INPUT
* .noise needs an input source; this one feeds nothing
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k
