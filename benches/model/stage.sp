* SUPPLIES
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.1
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 0.1
vrefsup refsup 0 {vdd}
iref refsup iref 50u

* CLOCK AND CONTROL
* as in the sine bench: clk starts high, so the operating point has the phases in reset
vclk clk_a 0 pulse(0 {dvdd} 1n 50p 50p 2.45n 5n)
vclk0 clk_src clk_a pwl(0 {dvdd} 0.85n {dvdd} 0.9n 0)
rclk clk_src clk 50
ven en 0 {dvdd}
vhold hold 0 0
