.subckt clock_gen dvdd gnd clk clk_en hold phi_t phi_r phi_l

* INPUT GATE
* clk meets only the gate of a NOR, so nothing inside toggles while clk_en is low;
* clk_g is high for reset, and a low clk_en parks the phases in reset with the latches open
xen_n en_b clk_en gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xen_p en_b clk_en dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xg_n1 clk_gb clk gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xg_n2 clk_gb en_b gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xg_p1 ng1 en_b dvdd dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xg_p2 clk_gb clk ng1 dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xgb_n clk_g clk_gb gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xgb_p clk_g clk_gb dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* RESET PHASE NAND
* r_pre_b = nand(clk_g, t_end), low for reset. The edges that wait for the other phase come from
* the NANDs' series NMOS, and the input that arrives last sits next to the output.
xrn_n1 r_pre_b t_end rn1 gnd sg13_lv_nmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xrn_n2 rn1 clk_g gnd gnd sg13_lv_nmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xrn_p1 r_pre_b clk_g dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xrn_p2 r_pre_b t_end dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* TRACK PHASE NAND
* t_pre_b = nand(r_end, clk_late_b, hold_b), low for track, so hold keeps the track switches open
xhold_n hold_b hold gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xhold_p hold_b hold dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtn_n1 t_pre_b r_end tn1 gnd sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xtn_n2 tn1 clk_late_b tn2 gnd sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xtn_n3 tn2 hold_b gnd gnd sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xtn_p1 t_pre_b r_end dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xtn_p2 t_pre_b clk_late_b dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xtn_p3 t_pre_b hold_b dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* TRACK END DELAY
* Track ends one inverter after clk_g rises, so the gap that the NANDs give up is shared between
* the end of track and the start of reset.
xcd_n clk_late_b clk_g gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcd_p clk_late_b clk_g dvdd dvdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* NONOVERLAP LINKS
* Reset waits for the end of track through an rppd link of about 40 ps at every corner, because
* a gate delay grows 2.5 times from fast to slow while the RZ drivers leave the least gap at fast.
* Track waits for the end of reset through two inverters. A shorter wait there moved the end of
* reset into the bump that the track driver's turn-on sequence puts on the outputs (residue 1.27 LSB
* at slow in the code steps).
xrd1_n rd1 r_pre_b gnd gnd sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xrd1_p rd1 r_pre_b dvdd dvdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xrd2_n r_end rd1 gnd gnd sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xrd2_p r_end rd1 dvdd dvdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xtl t_pre_b t_end gnd rppd w=0.5u l=14u

* LATCH OPEN DELAY
* six long-channel inverters from phi_r, about 0.15 ns each at tt, which follow the RZ drivers'
* turn-off delay over the corners
xld1_n ld1 phi_r gnd gnd sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xld1_p ld1 phi_r dvdd dvdd sg13_lv_pmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xld2_n ld2 ld1 gnd gnd sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xld2_p ld2 ld1 dvdd dvdd sg13_lv_pmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xld3_n ld3 ld2 gnd gnd sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xld3_p ld3 ld2 dvdd dvdd sg13_lv_pmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xld4_n ld4 ld3 gnd gnd sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xld4_p ld4 ld3 dvdd dvdd sg13_lv_pmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xld5_n ld5 ld4 gnd gnd sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xld5_p ld5 ld4 dvdd dvdd sg13_lv_pmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xld6_n r_late ld5 gnd gnd sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xld6_p r_late ld5 dvdd dvdd sg13_lv_pmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u

* OUTPUT BUFFERS
xtb_n phi_t t_pre_b gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtb_p phi_t t_pre_b dvdd dvdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrb_n phi_r r_pre_b gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrb_p phi_r r_pre_b dvdd dvdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* phi_l drives 19 latches (about 60 fF of gates) and its rail. It rises with r_late, after the
* track gates are below threshold, so no code reaches the cells while the output is tracked,
* and falls with phi_r, well before the next track.
xlb1_n1 lb1 phi_r lb_mid gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlb1_n2 lb_mid r_late gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlb1_p1 lb1 phi_r dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlb1_p2 lb1 r_late dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlb2_n phi_l lb1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.8p ad=1.2p ps=6u pd=8.6u
xlb2_p phi_l lb1 dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.6p ad=2.4p ps=10u pd=17u

* WIRE LOADS
xw_l phi_l gnd cparasitic c=100f
xw_t phi_t gnd cparasitic c=30f
xw_r phi_r gnd cparasitic c=30f
.ends clock_gen
