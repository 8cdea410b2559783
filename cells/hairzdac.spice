.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt hairzdac avdd dvdd gnd iref clk pd rst_n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 outp outn ready ref_en

* ANALOG CORE
xcore avdd dvdd gnd iref clk clk_en hold bias_en
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 outp outn dac_core

* SEQUENCER INPUTS
xin_clk clk_buffered clk dvdd gnd sg13g2_buf_1
xin_pd pd_buffered pd dvdd gnd sg13g2_buf_1
xin_rst_n rst_n_buffered rst_n dvdd gnd sg13g2_buf_1
ain [clk_buffered pd_buffered rst_n_buffered] [clk_logic pd_logic rst_n_logic] sequencer_in
.model sequencer_in adc_bridge (in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)

* SEQUENCER
* Build the Icarus file with iverilog -g2012 -s sequencer -o build/sequencer/sequencer.vvp
* rtl/sequencer.sv. The vectors take the module's ports in order, inputs first.
* d_cosim delays every output by 1 ns unless told, so 200 ps is set for a flop's clock to output.
aseq [clk_logic pd_logic rst_n_logic] [bias_en_logic ref_en_logic clk_en_logic hold_logic ready_logic]
+ sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer.vvp"]
+ delay=200p

* SEQUENCER OUTPUTS
aout [bias_en_logic ref_en_logic clk_en_logic hold_logic ready_logic]
+ [bias_en_drive ref_en_drive clk_en_drive hold_drive ready_drive] sequencer_out
.model sequencer_out dac_bridge (out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p)
xout_bias_en bias_en bias_en_drive dvdd gnd sg13g2_buf_2
xout_clk_en clk_en clk_en_drive dvdd gnd sg13g2_buf_2
xout_hold hold hold_drive dvdd gnd sg13g2_buf_4
xout_ready ready ready_drive dvdd gnd sg13g2_buf_2
xout_ref_en ref_en ref_en_drive dvdd gnd sg13g2_buf_2
.ends hairzdac
