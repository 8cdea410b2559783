.subckt dac_core avdd dvdd gnd iref clk clk_en hold bias_en t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 outp outn

* BIAS AND CLOCKS
xbias avdd dvdd gnd iref bias_en vbp vcs vcas1 vcas2 vbleed vlow vdrv vboot vdrv_rz sum_p sum_n bias
xclk dvdd gnd clk clk_en hold phi_t phi_r phi_l clock_gen

* THERMOMETER CELLS
xt0 avdd dvdd gnd vbp vcs vdrv vlow t0 phi_l sum_p sum_n current_cell units=16
xt1 avdd dvdd gnd vbp vcs vdrv vlow t1 phi_l sum_p sum_n current_cell units=16
xt2 avdd dvdd gnd vbp vcs vdrv vlow t2 phi_l sum_p sum_n current_cell units=16
xt3 avdd dvdd gnd vbp vcs vdrv vlow t3 phi_l sum_p sum_n current_cell units=16
xt4 avdd dvdd gnd vbp vcs vdrv vlow t4 phi_l sum_p sum_n current_cell units=16
xt5 avdd dvdd gnd vbp vcs vdrv vlow t5 phi_l sum_p sum_n current_cell units=16
xt6 avdd dvdd gnd vbp vcs vdrv vlow t6 phi_l sum_p sum_n current_cell units=16
xt7 avdd dvdd gnd vbp vcs vdrv vlow t7 phi_l sum_p sum_n current_cell units=16
xt8 avdd dvdd gnd vbp vcs vdrv vlow t8 phi_l sum_p sum_n current_cell units=16
xt9 avdd dvdd gnd vbp vcs vdrv vlow t9 phi_l sum_p sum_n current_cell units=16
xt10 avdd dvdd gnd vbp vcs vdrv vlow t10 phi_l sum_p sum_n current_cell units=16
xt11 avdd dvdd gnd vbp vcs vdrv vlow t11 phi_l sum_p sum_n current_cell units=16
xt12 avdd dvdd gnd vbp vcs vdrv vlow t12 phi_l sum_p sum_n current_cell units=16
xt13 avdd dvdd gnd vbp vcs vdrv vlow t13 phi_l sum_p sum_n current_cell units=16
xt14 avdd dvdd gnd vbp vcs vdrv vlow t14 phi_l sum_p sum_n current_cell units=16

* BINARY CELLS
xb0 avdd dvdd gnd vbp vcs vdrv vlow b0 phi_l sum_p sum_n current_cell units=1
xb1 avdd dvdd gnd vbp vcs vdrv vlow b1 phi_l sum_p sum_n current_cell units=2
xb2 avdd dvdd gnd vbp vcs vdrv vlow b2 phi_l sum_p sum_n current_cell units=4
xb3 avdd dvdd gnd vbp vcs vdrv vlow b3 phi_l sum_p sum_n current_cell units=8

* CASCODE AND OUTPUT STAGE
xcas avdd gnd vcas1 vcas2 vbleed sum_p sum_n x_p x_n cascode
xrz dvdd gnd vdrv_rz vboot phi_t phi_r x_p x_n y_p y_n outp outn rz_core
xrzl dvdd gnd vdrv hold x_p x_n y_p y_n outp outn rz_load

* WIRE LOADS
* bias and rail lines run the length of the 19-cell array
xw_vbp vbp avdd cparasitic c=200f
xw_vcs vcs avdd cparasitic c=200f
xw_vlow vlow gnd cparasitic c=200f
xw_vdrv vdrv gnd cparasitic c=200f
xw_vdrv_rz vdrv_rz gnd cparasitic c=50f
xw_clk clk gnd cparasitic c=20f
.ends dac_core
