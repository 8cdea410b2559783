.subckt bias avdd dvdd gnd iref bias_en vbp vcs vcas1 vcas2 vbleed vlow vdrv vboot vdrv_rz sum_p sum_n

* ENABLE LEVEL SHIFTER
* These devices sit on avdd and switch only at power-down entry and exit. The shifter's inputs
* come from long-channel inverters loaded with 150 fF, so they move in several ns. With a
* 100 ps input the low side of the shifter was kicked 13 to 40 mV below gnd through Cgd, and
* with 40 fF the inverter's own Miller kick took en_l 46 mV below gnd; either put more than
* avdd across a device on the avdd side at the fast corner.
xeni_n en_l bias_en gnd gnd sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xeni_p en_l bias_en dvdd dvdd sg13_lv_pmos w=0.6u l=1u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xen_l_c en_l gnd cap_cmim w=10u l=10u
xens_in_n en_s en_l gnd gnd sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xens_in_p en_s en_l dvdd dvdd sg13_lv_pmos w=0.6u l=1u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xen_s_c en_s gnd cap_cmim w=10u l=10u
xens_n1 en_hb en_s gnd gnd sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xens_n2 en_h en_l gnd gnd sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* The shifter's high side runs from ensup, its wells too, 20 to 60 mV under avdd from slow to
* fast: a sink of 0.4 to 1.2 uA on dvdd's gate through 50 kohm, on in power-down as well. The
* rails' ripple and the bias start-up couple into en_h through the branch switches, and at avdd
* they lifted it past the device limit at the fast corner.
xens_r avdd ensup gnd rppd w=0.5u l=96u
xens_s ensup dvdd gnd gnd sg13_hv_nmos w=1u l=20u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xens_p1 en_hb en_h ensup ensup sg13_hv_pmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xens_p2 en_h en_hb ensup ensup sg13_hv_pmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xen_h_c en_h gnd cap_cmim w=8.2u l=8.2u
xen_hb_c en_hb gnd cap_cmim w=8.2u l=8.2u
* cross-coupled keepers hold the low side to gnd until the other side has fallen
xenk_h en_h en_hb gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xenk_hb en_hb en_h gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* GATES AGAINST AVDD
* Switches with a terminal on avdd take their gates from these two inverters, which swing
* between dvdd and ensup. en_h and en_hb rest on gnd at one end of their swing and were kicked
* up to 0.9 mV below it, with avdd on the switch's other side. park_on is low in power-down,
* park_off while the bias runs.
xpon_n park_on en_hb dvdd gnd sg13_hv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpon_p park_on en_hb ensup ensup sg13_hv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpoff_n park_off en_h dvdd gnd sg13_hv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpoff_p park_off en_h ensup ensup sg13_hv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* REFERENCE INPUT
* mos.csv hv_nmos L=1 tt Vov=0.3: 4.6 uA/um, so 10.9 um for the 50 uA reference
* In power-down the pin is switched to gnd and the gate line is grounded, so the
* reference no longer flows through any mirror.
* The diverter closes before the series switch opens, both ways, so the pin never floats
* under a running reference: en_l closes it at entry at once, en_hi_b holds it closed at exit
* until en_h is high.
* The pin is also the gate line of the branches' cascodes: one more diode above vbn at their
* density (mos.csv hv_nmos L=0.45 tt Vgs=0.85: 8.0 uA/um, so 6 um for 50 uA) holds each
* mirror's drain at vbn, as the diode's, and full scale no longer follows avdd. The switch sits
* between the two diodes, where en_h can still turn it on at slow.
xref_c iref iref nref gnd sg13_hv_nmos w=6u l=0.45u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xref_sw nref en_h vbn gnd sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xref_pd1 iref en_l gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xref_pd2 iref en_hi_b gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xenb_n en_hi_b en_h gnd gnd sg13_hv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xenb_p en_hi_b en_h ensup ensup sg13_hv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xref vbn vbn gnd gnd sg13_hv_nmos w=10.9u l=1u ng=2 as=1.7p ad=3.3p ps=8u pd=14u
xvbn_pd vbn en_hb gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xvbn_c vbn gnd cap_cmim w=20u l=20u

* NMOS MIRROR BRANCHES
* one series switch a branch opens it in power-down; each cascode is at xref_c's density, with
* the pin as its gate, except glow's, which sits too close to gnd at slow for a second device
xmn_bp nbp vbn gnd gnd sg13_hv_nmos w=44.35u l=1u ng=8 as=6.7p ad=6.7p ps=32.2u pd=32.2u ; 1.7% over four references, because the cascoded mirror read full scale 1.6% low at every corner
xsw_bp vbp park_on cnbp gnd sg13_hv_nmos w=16u l=0.45u ng=4 as=2.4p ad=2.4p ps=17u pd=17u
xmc_bp cnbp iref nbp gnd sg13_hv_nmos w=24u l=0.45u ng=4 as=7.2p ad=7.2p ps=50.4u pd=50.4u
xmn_bl nbl vbn gnd gnd sg13_hv_nmos w=43.6u l=1u ng=8 as=6.6p ad=6.6p ps=32u pd=32u
xsw_bl vbleed park_on cnbl gnd sg13_hv_nmos w=16u l=0.45u ng=4 as=2.4p ad=2.4p ps=17u pd=17u
xmc_bl cnbl iref nbl gnd sg13_hv_nmos w=24u l=0.45u ng=4 as=7.2p ad=7.2p ps=50.4u pd=50.4u
xmn_lw nlw vbn gnd gnd sg13_hv_nmos w=10.9u l=1u ng=2 as=1.7p ad=3.3p ps=8u pd=14u
xsw_lw glow en_h nlw gnd sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmn_dr ndr vbn gnd gnd sg13_hv_nmos w=21.8u l=1u ng=4 as=3.3p ad=3.3p ps=16u pd=16u
xsw_dr vdrv en_h cndr gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=1.2p ad=2.4p ps=8.6u pd=17u
xmc_dr cndr iref ndr gnd sg13_hv_nmos w=12u l=0.45u ng=2 as=3.6p ad=3.6p ps=25.2u pd=25.2u
xmn_bt nbt vbn gnd gnd sg13_hv_nmos w=21.8u l=1u ng=4 as=3.3p ad=3.3p ps=16u pd=16u
xsw_bt vboot en_h cnbt gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=1.2p ad=2.4p ps=8.6u pd=17u
xmc_bt cnbt iref nbt gnd sg13_hv_nmos w=12u l=0.45u ng=2 as=3.6p ad=3.6p ps=25.2u pd=25.2u

* VBP
* a diode of 12.75 units of the unit source (5.28 um, L=1.4) at 200 uA gives the unit its 15.69 uA;
* four times the reference, so that vbp slews and recovers from the cells' kicks within wake-up
xdp_bp vbp vbp avdd avdd sg13_hv_pmos w=67.3u l=1.4u ng=12 as=10.1p ad=10.1p ps=80u pd=80u
xvbp_c avdd vbp cap_cmim w=58u l=58u
xpu_bp vbp park_on avdd avdd sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* VBLEED
* four tenths of a bleeder (246 um, L=2) at 200 uA gives each bleeder 0.5 mA; at 50 uA vbleed
* was the last bias node to settle at wake-up
xdp_bl vbleed vbleed avdd avdd sg13_hv_pmos w=98.4u l=2u ng=12 as=16p ad=16p ps=72u pd=72u
xvbl_c avdd vbleed cap_cmim w=58u l=58u
xpu_bl vbleed park_on avdd avdd sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* CASCODE GATES
* 200 uA from a vbp mirror into a resistor string: vcas2 = 0.05 V, vcas1 = 0.45 V, 25 ns
* against the decoupling
* The second cascode is twice as wide as the first, so with both gates this low the
* summing node sits vcas1 - vcas2 plus the difference of their Vsg above mid: 1.66 V at slow.
* rppd 260 ohm/sq at w=1u
xpc vcas1 vbp avdd avdd sg13_hv_pmos w=67.3u l=1.4u ng=12 as=10.1p ad=10.1p ps=80u pd=80u
xrc_b vcas1 vcas2 gnd rppd w=4u l=28.5u
* The string opens at its gnd end in power-down, and both gates are parked at dvdd, so that the
* first cascode is off under the parked summing nodes and vcas1 no longer rests on gnd under
* xpc. The switch's gate is the reference pin, which falls at entry before en_hb parks the
* gates and rises at exit after en_hb has let them go.
* mos.csv hv_nmos L=0.45 slow Vgs=1.8: 2 kohm um, 50 ohm at 40 um, so 3.4 um of rppd keeps
* vcas2 at 0.05 V
xrc_a vcas2 nrc gnd rppd w=4u l=3.4u
xrc_sw nrc iref gnd gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=6p ad=6p ps=42.4u pd=42.4u
xvc1_pk vcas1 en_hb dvdd gnd sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xvc2_pk vcas2 en_hb dvdd gnd sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xvc1_c vcas1 gnd cap_cmim w=82u l=82u
xvc2_c vcas2 gnd cap_cmim w=82u l=82u

* SUMMING NODE PARKS
* In power-down the summing nodes sit at dvdd, with the first cascode off above them. Left
* to fall, they reached gnd under the steering switches' wells on avdd, and the steering gates'
* fall kicked them 6.6 mV below.
xsum_p_pk dvdd en_hb sum_p gnd sg13_hv_nmos w=20u l=0.45u ng=2 as=3p ad=6p ps=23u pd=42u
xsum_n_pk dvdd en_hb sum_n gnd sg13_hv_nmos w=20u l=0.45u ng=2 as=3p ad=6p ps=23u pd=42u

* VLOW REPLICA
* avdd less the unit source's drop and one steering-switch replica at the switch's density,
* so the on switch sits where the cells' switches sit. The source's drop is a resistor, not a
* diode: three diodes in series left the sink no headroom at slow (glow at 36 mV).
* 18.7 kohm at 50 uA leaves the source 0.87 V at tt and 0.66 V at ss, -40 C with rppd at bcs,
* where 15.5 kohm (0.59 V) missed settle; at 0.55 V the sources' output conductance doubled
* the settling error (0.43 against 0.25 LSB). At slow the sink is near triode and the drop
* stays 0.71 V.
* The chain's top switch opens in power-down so that glow can be shorted to vlow (17 mV at 50 uA)
xda_sw avdd park_off ntop avdd sg13_hv_pmos w=20u l=0.45u ng=2 as=3p ad=6p ps=23u pd=42u ; twice as wide, since its gate now sits at dvdd while on
xda ntop na gnd rppd w=1u l=72u
* mos.csv hv_pmos L=0.4 tt Vov=0.28: 3.6 uA/um, as the steering switches, bulk at avdd as theirs
xdb nb nb na avdd sg13_hv_pmos w=14u l=0.4u ng=2 as=2.1p ad=4.2p ps=17u pd=30u
* level shift down by one follower Vsg at the follower's density, undone by the follower;
* 1.25 uA/um keeps the shift near Vth (mos.csv hv_pmos L=0.4 slow: 0.87 V)
xdc glow glow nb nb sg13_hv_pmos w=40u l=0.4u ng=4 as=6p ad=6p ps=48u pd=48u
* glow is shorted to vlow in power-down, with the chain cut at its top, so the follower is off
* and vlow falls only through its clamp. At wake-up glow rises before the sink starts and then
* falls only from about 2.6 V, so the follower's gate no longer drags vlow below gnd (from avdd
* it took vlow 4.6 mV under gnd at fast). With glow pulled to gnd instead, the follower emptied
* vlow within ns at entry and the steering gates, left floating, were kicked to -0.12 V.
xglow_pd glow en_hb vlow gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* VCS
* One diode from avdd at 16.7 uA/um puts vcs a Vsg under avdd, and the cells' cascodes at
* 1.96 uA/um sit a smaller Vsg above it (mos.csv hv_pmos L=0.4, Vgs 1.23 against 0.80 at tt),
* so each source keeps about 0.44 V, which follows its own vdsat (0.32, 0.37, 0.39 V at slow, tt,
* fast) over the corners. A resistor drop grew by a quarter from tt to slow, where com sits on
* vlow's floor, and left the cascode in triode there.
* 100 uA and 20 pF hold the kick from the cascodes' Cgd (0.5 pF in all) near 1/40 of com's.
xcsg_sw avdd park_off csgtop avdd sg13_hv_pmos w=40u l=0.45u ng=4 as=6p ad=6p ps=42.4u pd=42.4u ; as xda_sw
xcsg csgtop vcs vcs csgtop sg13_hv_pmos w=6u l=0.4u as=1.8p ad=1.8p ps=13u pd=13u
xmn_cs ncs_s vbn gnd gnd sg13_hv_nmos w=21.8u l=1u ng=4 as=3.3p ad=3.3p ps=16u pd=16u
xsw_cs vcs en_h cncs_s gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=1.2p ad=2.4p ps=8.6u pd=17u
xmc_cs cncs_s iref ncs_s gnd sg13_hv_nmos w=12u l=0.45u ng=2 as=3.6p ad=3.6p ps=25.2u pd=25.2u
xvcs_c avdd vcs cap_cmim w=116u l=116u
* Parked from dvdd in power-down with the top switch and the sink open, so no DC path is left.
* vcs then rises at wake-up, where the diode pulls hard and settles it well within the count.
* Held a threshold under avdd by the diode alone, it fell on the 100 uA sink and was still
* moving 0.4 LSB at the end of the wake bench at tt.
xvcs_pd dvdd en_hb vcs gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=1.5p ad=3p ps=11.2u pd=22u

* VLOW FOLLOWER
* sinks the steering gates' charge; 1 mA of standing current from a vbp mirror charges
* the 150 pF in 0.2 us at wake-up (mos.csv hv_pmos L=0.6 tt Vov=0.45: about 6 uA/um)
xpl vlow vbp avdd avdd sg13_hv_pmos w=170u l=0.6u ng=20 as=26p ad=26p ps=200u pd=200u
* replica density 1.25 uA/um (xdc), so 800 um at 1 mA
xfl gnd glow vlow vlow sg13_hv_pmos w=800u l=0.4u ng=80 as=120p ad=120p ps=960u pd=960u
xvlow_c vlow gnd cap_cmim w=316u l=316u

* VDRV AND VBOOT FOLLOWERS
* NMOS followers one body-affected Vgs under avdd
* gfol sits 25 mV under avdd (2.5 uA from a vbn mirror through 10 kohm), so a kick from the
* followers' Cgs cannot lift it past avdd, which is the device limit at the fast corner
xgd_p gfol_top park_off avdd avdd sg13_hv_pmos w=10u l=0.45u as=3p ad=3p ps=21u pd=21u
xgd_r gfol_top gfol gnd rppd w=1u l=38.5u
xgd_s gfol vbn gnd gnd sg13_hv_nmos w=0.55u l=1u as=0.17p ad=0.17p ps=1.7u pd=1.7u
* Pulls the follower gates down at power-down entry before the sinks let go, so vdrv cannot
* rise and lift gfol above avdd through Cgs. It lets go with en_h.
xgd_n2 gfol en_l ngd2 gnd sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xgd_n3 ngd2 en_h gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* In power-down gfol is tied to the three rails, so it falls with them instead of resting on
* gnd, where their fall kicked it 2 mV below. Tied to vdrv alone it stayed 0.45 V above
* vdrv_rz, which falls first, and xfr drew 0.3 mA from avdd on the way down.
xgd_tie_dr gfol en_hb vdrv gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xgd_tie_bt gfol en_hb vboot gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xgd_tie_rz gfol en_hb vdrv_rz gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* 5 pF to gnd holds the followers' kick on gfol to a few mV
xgfol_c gfol gnd cap_cmim w=58u l=58u
xfd avdd gfol vdrv gnd sg13_hv_nmos w=200u l=0.45u ng=20 as=30p ad=30p ps=240u pd=240u
xvdrv_c vdrv gnd cap_cmim w=183u l=183u
xfb avdd gfol vboot gnd sg13_hv_nmos w=200u l=0.45u ng=20 as=30p ad=30p ps=240u pd=240u
xvboot_c vboot gnd cap_cmim w=183u l=183u

* RAIL CLAMPS
* the rails are discharged in power-down so that no switching stage floats
xvdrv_pd vdrv en_hb gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xvboot_pd vboot en_hb gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xvlow_pd vlow en_hb gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* RZ DRIVER RAIL
* A follower of its own for the RZ drivers, so that the cells' level shifters and drivers, whose
* load depends on the code, cannot move the RZ turn-on delay. The drivers draw the same charge
* every period, and the rail's ripple repeats from sample to sample.
xmn_rz nrz vbn gnd gnd sg13_hv_nmos w=5.45u l=1u as=1.64p ad=1.64p ps=12u pd=12u ; a quarter of xmn_dr, 25 uA standing, 83 uW at tt
xsw_rz vdrv_rz en_h cnrz gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmc_rz cnrz iref nrz gnd sg13_hv_nmos w=3u l=0.45u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xfr avdd gfol vdrv_rz gnd sg13_hv_nmos w=200u l=0.45u ng=20 as=30p ad=30p ps=240u pd=240u ; as xfd, so the rail sits about 50 mV under vdrv
xvdrv_rz_c vdrv_rz gnd cap_cmim w=130u l=130u ; 25 pF, about 50 mV of ripple a period at tt
xvdrv_rz_pd vdrv_rz en_hb gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends bias
