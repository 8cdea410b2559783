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
* t_pre = nor(clk_late, r_del, hold), so hold keeps the track switches open
xtn_n1 t_pre clk_late gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xtn_n2 t_pre r_del gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xtn_n3 t_pre hold gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xtn_p1 tn1 hold dvdd dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xtn_p2 tn2 r_del tn1 dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xtn_p3 t_pre clk_late tn2 dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u

* TRACK END DELAY
* Track ends two inverters after clk_g rises, which lengthens it at its falling edge and keeps
* mid-track where it was. Track start still waits for r_del, which falls after clk_late.
xcd1_n clk_late_b clk_g gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcd1_p clk_late_b clk_g dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xcd2_n clk_late clk_late_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xcd2_p clk_late clk_late_b dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* NONOVERLAP DELAYS
* Reset waits for the end of track through an rppd link between two inverters, and track waits
* for the end of reset through two inverters. Between the track gate falling below threshold and
* the reset gate rising above it, the output floats, and the track gate's fall kicks it by an
* amount that curves with the output level; the longer that float, the larger the third harmonic.
* A gap of gate delays grows about 2.1 times from fast to slow, and a link's only by its rppd
* spread, so the link holds the gap at fast while it shrinks at slow.
xtd1_n td1 t_pre gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; mos.csv lv_nmos L=0.13 slow Vgs=1.05: 0.25 mA, about 2 kohm against the link's 10.5 kohm
xtd1_p td1 t_pre dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; mos.csv lv_pmos L=0.13 slow Vgs=1.05: 0.19 mA, about 3 kohm
xtd_r td1 td_rc gnd rppd w=0.5u l=20u ; 260 ohm/sq: 10.5 kohm (234 to 286 ohm/sq at bcs and wcs) into xtd2's 3 um of gate
xtd2_n t_del td_rc gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtd2_p t_del td_rc dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrd1_n rd1 r_pre gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrd1_p rd1 r_pre dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xrd2_n r_del rd1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrd2_p r_del rd1 dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* LATCH OPEN DELAY
* Two long-channel inverters, about 0.15 ns each at tt. The latches open while the track gates
* are still falling, because the path from phi_l to a steering gate is longer than that lead at
* every corner (the steps bench prints the margin), and the summing node then has the rest of
* reset to settle in.
xld1_n ld1 r_pre gnd gnd sg13_lv_nmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xld1_p ld1 r_pre dvdd dvdd sg13_lv_pmos w=0.6u l=0.6u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xld2_n r_late ld1 gnd gnd sg13_lv_nmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xld2_p r_late ld1 dvdd dvdd sg13_lv_pmos w=0.6u l=0.6u as=0.2p ad=0.2p ps=1.9u pd=1.9u

* OUTPUT BUFFERS
xtb1_n tb1 t_pre gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xtb1_p tb1 t_pre dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtb2_n phi_t tb1 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtb2_p phi_t tb1 dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
* The RZ drivers' turn-on starts at an hv NMOS whose gate is phi_r, with a third of a volt of
* overdrive at slow, so reset's start follows phi_r's rise far more than track's end follows
* phi_t's fall. phi_r rises through a stage twice as strong, and falls through the same NMOS as
* phi_t does.
xrb1_n rb1 r_pre gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrb1_p rb1 r_pre dvdd dvdd sg13_lv_pmos w=1.7u l=0.13u as=0.51p ad=0.51p ps=4u pd=4u ; keeps rb1's rise into xrb2's larger gates
xrb2_n phi_r rb1 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrb2_p phi_r rb1 dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.2p ad=2.4p ps=9.2u pd=17.2u ; about 0.2 pF of RZ driver gates and wire on phi_r
* phi_l drives the clock devices of 19 latches (about 90 fF of gates) and its rail. It rises with
* r_late and falls with r_pre, well before the next track.
xlb1_n1 lb1 r_pre lb_mid gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlb1_n2 lb_mid r_late gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlb1_p1 lb1 r_pre dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlb1_p2 lb1 r_late dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlb2_n phi_l lb1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.8p ad=1.2p ps=6u pd=8.6u
xlb2_p phi_l lb1 dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.6p ad=2.4p ps=10u pd=17u

* WIRE LOADS
xw_l phi_l gnd cparasitic c=100f
xw_t phi_t gnd cparasitic c=30f
xw_r phi_r gnd cparasitic c=30f
.ends clock_gen
