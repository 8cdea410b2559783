rz_core track switch on-resistance
.include ../cells/bias.spice
.param dvdd=1.2

* SUPPLIES
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.1
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 0.1
vrefsup refsup 0 {vdd}
iref refsup iref 50u
ven en 0 {dvdd}

* BIAS
* vdrv_rz and vboot come from the bias cell's followers, as in dac_core. The cell's other
* outputs are left unloaded because no current cell is in this bench. bias is included from its
* schematic as a fixture of the bench, so the configuration's cells stay the drawn core alone.
xbias avdd dvdd 0 iref en vbp vcs vcas1 vcas2 vbleed vlow vdrv vboot vdrv_rz bias
xw_vdrv_rz vdrv_rz 0 cparasitic c=50f

* PHASES
* Both phases start low, so the operating point has every bootstrap capacitor precharged.
vphi_t phi_t 0 pulse(0 {dvdd} 2n 50p 50p 20n 40n)
vphi_r phi_r 0 0

* LOADS
* The outputs are held, and each switch source returns to gnd through 100 ohm as in rz_load.
voutp outp 0 0.4
voutn outn 0 0.4
rx_p x_p 0 100
rx_n x_n 0 100
ry_p y_p 0 100
ry_n y_n 0 100

xdut dvdd 0 vdrv_rz vboot phi_t phi_r x_p x_n y_p y_n outp outn rz_core

.tran 10p 9n
.meas tran x_v find v(x_p) at=8n
.meas tran ron_ohm find par('100*(0.4-v(x_p))/v(x_p)') at=8n
.meas tran gate_v find v(xdut.gtp) at=8n
.meas tran vdrv_rz_v find v(vdrv_rz) at=8n
.meas tran vboot_v find v(vboot) at=8n
.end
