.subckt current_cell avdd dvdd gnd vbp vcs vdrv vlow d phi_l sum_p sum_n units=1
.param wsrc={5.28u*units} wcs={8u*units} wsw={4.4u*units} wdrv={max(0.5u*units, 1u)}

* INPUT BUFFER
xin1_n d_b d gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xin1_p d_b d dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xin2_n d_t d_b gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xin2_p d_t d_b dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* RETIMING LATCH AND LEVEL SHIFTER
* A clocked shifter: its pull-downs conduct only while phi_l is high, and the cross-coupled pair
* holds the state through track, so the shifter is the retiming latch. delay.csv
* clocked_level_shifter wn=16u wp=1.5u: 1.02 and 0.51 ns at slow_hot from the clock through an
* output inverter. The PMOS stays near a tenth of the NMOS: with 3 um the
* shifter did not flip at slow with vdrv at 2.0 V.
xls_n1 ls_b d_t tail gnd sg13_hv_nmos w=16u l=0.45u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u
xls_n2 ls d_b tail gnd sg13_hv_nmos w=16u l=0.45u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u
xls_clk tail phi_l gnd gnd sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; mos.csv lv_nmos L=0.13 slow Vgs=1.1: 1.2 mA, three times what the 16 um hv stack passes
xls_p1 ls_b ls vdrv vdrv sg13_hv_pmos w=1.5u l=0.4u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xls_p2 ls ls_b vdrv vdrv sg13_hv_pmos w=1.5u l=0.4u as=0.45p ad=0.45p ps=3.6u pd=3.6u
* weak keepers hold the low side while the clock is low for long
xls_k1 ls_b ls gnd gnd sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xls_k2 ls ls_b gnd gnd sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* EDGE BUFFERS
* delay.csv hv_inverter_fo4: 0.33 ns at slow_hot; the first stage loads about five times its input at 16 units
xb1_n a_b ls gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xb1_p a_b ls vdrv vdrv sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xb2_n a a_b gnd gnd sg13_hv_nmos w={wdrv} l=0.45u as={0.3u*wdrv} ad={0.3u*wdrv} ps={2*wdrv+0.6u} pd={2*wdrv+0.6u}
xb2_p a a_b vdrv vdrv sg13_hv_pmos w={2*wdrv} l=0.45u as={0.6u*wdrv} ad={0.6u*wdrv} ps={4*wdrv+0.6u} pd={4*wdrv+0.6u}
xb3_n c_b ls_b gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xb3_p c_b ls_b vdrv vdrv sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xb4_n c c_b gnd gnd sg13_hv_nmos w={wdrv} l=0.45u as={0.3u*wdrv} ad={0.3u*wdrv} ps={2*wdrv+0.6u} pd={2*wdrv+0.6u}
xb4_p c c_b vdrv vdrv sg13_hv_pmos w={2*wdrv} l=0.45u as={0.6u*wdrv} ad={0.6u*wdrv} ps={4*wdrv+0.6u} pd={4*wdrv+0.6u}

* STEERING DRIVERS
* Both devices of a driver are PMOS. An NMOS with its source on vlow has no overdrive left at
* the slow corner, while a PMOS with its gate at gnd pulls the node all the way down to vlow.
* Each switch turns on from the shifter's fast falling edge (c for the p side, a for the n side)
* and off from its slow rising one, so the pair makes before it breaks and com keeps its level.
* The pull-ups take their gates one inverter early (c_b, a_b), so they let go before the
* pull-downs start. Near vlow the body effect leaves a pull-down about 0.15 V of overdrive at
* slow_hot, so it is three times the pull-up. With its well on its source it was faster, but the
* operating point of the settle bench at slow no longer converged.
xdp_up gp c_b vdrv vdrv sg13_hv_pmos w={wdrv} l=0.45u as={0.3u*wdrv} ad={0.3u*wdrv} ps={2*wdrv+0.6u} pd={2*wdrv+0.6u}
xdp_dn vlow c gp vdrv sg13_hv_pmos w={3*wdrv} l=0.45u as={0.9u*wdrv} ad={0.9u*wdrv} ps={6*wdrv+0.6u} pd={6*wdrv+0.6u}
xdn_up gn a_b vdrv vdrv sg13_hv_pmos w={wdrv} l=0.45u as={0.3u*wdrv} ad={0.3u*wdrv} ps={2*wdrv+0.6u} pd={2*wdrv+0.6u}
xdn_dn vlow a gn vdrv sg13_hv_pmos w={3*wdrv} l=0.45u as={0.9u*wdrv} ad={0.9u*wdrv} ps={6*wdrv+0.6u} pd={6*wdrv+0.6u}

* STEERING PAIR
* mos.csv hv_pmos L=0.4 tt Vov=0.28: 3.6 uA/um, so 4.4 um a unit. Twice the width it had
* without the cascode, to lower com by 75 mV at slow, where vlow cannot fall below one follower
* Vsg (about 1.04 V) and com = vlow + Vsg must leave room for source and cascode.
* Bulks stay on avdd. With them on com the off switch, whose gate is at vdrv, lost its body
* effect and leaked about 1 LSB at fast while vdrv dipped 80 mV after a full-scale step.
xsw_p sum_p gp com avdd sg13_hv_pmos w={wsw} l=0.4u ng={units} as={0.3u*wsw} ad={0.3u*wsw} ps={2*wsw+0.6u*units} pd={2*wsw+0.6u*units}
xsw_n sum_n gn com avdd sg13_hv_pmos w={wsw} l=0.4u ng={units} as={0.3u*wsw} ad={0.3u*wsw} ps={2*wsw+0.6u*units} pd={2*wsw+0.6u*units}

* SOURCE CASCODE
* The gate charge of every toggled switch lands on vlow and com follows it; the cascode keeps
* that off the source's drain. Making the charge independent of the data instead would toggle
* every cell each period, about 2 mW against the 2.4 mW left under the power limit.
* mos.csv hv_pmos L=0.4 tt Vgs=0.8: 1.96 uA/um (vdsat 0.19 V), so 8 um a unit; bulk on its
* source, as the vcs generator assumes. At 0.36 V of Vsd its gain is only about 37 (fast).
xcs com vcs ncs ncs sg13_hv_pmos w={wcs} l=0.4u ng={units} as={0.3u*wcs} ad={0.3u*wcs} ps={2*wcs+0.6u*units} pd={2*wcs+0.6u*units}

* UNIT SOURCE
* mos.csv hv_pmos L=1.4 tt Vov=0.5: 2.97 uA/um, so 5.28 um a unit for 15.69 uA
* mismatch.csv L=1.4 Vov=0.5: sigma(I)/I 0.66 % a unit with the kit's W and L draws
* L of 1.4 um keeps the 3 nm length draw at 0.2 %
xsrc ncs vbp avdd avdd sg13_hv_pmos w={wsrc} l=1.4u ng={units} as={0.3u*wsrc} ad={0.3u*wsrc} ps={2*wsrc+0.6u*units} pd={2*wsrc+0.6u*units}
.ends current_cell
