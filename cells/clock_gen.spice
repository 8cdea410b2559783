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

* RESET PHASE NOR
* r_pre = nor(clk_gb, t_del)
xrn_n1 r_pre clk_gb gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrn_n2 r_pre t_del gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrn_p1 rn1 clk_gb dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrn_p2 r_pre t_del rn1 dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* TRACK PHASE NOR
* t_pre = nor(clk_g, r_del, hold), so hold keeps the track switches open
xtn_n1 t_pre clk_g gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xtn_n2 t_pre r_del gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xtn_n3 t_pre hold gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xtn_p1 tn1 hold dvdd dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xtn_p2 tn2 r_del tn1 dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xtn_p3 t_pre clk_g tn2 dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u

* NONOVERLAP DELAYS
* four inverters a side (delay.csv lv_inverter_fo4: 65 ps tt, 47 ps fast) keep the gap
* above 100 ps at the fast corner
xrd1_n rd1 r_pre gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrd1_p rd1 r_pre dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xrd2_n rd2 rd1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrd2_p rd2 rd1 dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xrd3_n rd3 rd2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrd3_p rd3 rd2 dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xrd4_n r_del rd3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrd4_p r_del rd3 dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtd1_n td1 t_pre gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xtd1_p td1 t_pre dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtd2_n td2 td1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xtd2_p td2 td1 dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtd3_n td3 td2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xtd3_p td3 td2 dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtd4_n t_del td3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xtd4_p t_del td3 dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* OUTPUT BUFFERS
xtb1_n tb1 t_pre gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xtb1_p tb1 t_pre dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtb2_n phi_t tb1 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtb2_p phi_t tb1 dvdd dvdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrb1_n rb1 r_pre gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrb1_p rb1 r_pre dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrb2_n phi_r rb1 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrb2_p phi_r rb1 dvdd dvdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* phi_l drives 19 latches (about 60 fF of gates) and its rail
xlb1_n lb1 r_pre gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlb1_p lb1 r_pre dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlb2_n phi_l lb1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.8p ad=1.2p ps=6u pd=8.6u
xlb2_p phi_l lb1 dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.6p ad=2.4p ps=10u pd=17u

* WIRE LOADS
xw_l phi_l gnd cparasitic c=100f
xw_t phi_t gnd cparasitic c=30f
xw_r phi_r gnd cparasitic c=30f
.ends clock_gen
