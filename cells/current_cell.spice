.subckt current_cell avdd dvdd gnd vbp vcs vdrv vlow d phi_l sum_p sum_n units=1
.param wsrc={5.28u*units} wcs={8u*units} wsw={4.4u*units} wdrv={max(0.5u*units, 1u)}

* RETIMING LATCH
* transparent while phi_l is high, closed through track
xlck_n phi_lb phi_l gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xlck_p phi_lb phi_l dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xin_p1 in_p d dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xin_p2 qb phi_lb in_p dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xin_n2 qb phi_l in_n gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xin_n1 in_n d gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xq_n q qb gnd gnd sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xq_p q qb dvdd dvdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
* weak keeper, clocked off while the latch is transparent
xfb_p1 fb_p q dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xfb_p2 qb phi_l fb_p dvdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xfb_n2 qb phi_lb fb_n gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xfb_n1 fb_n q gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* LEVEL SHIFTER TO VDRV
* delay.csv level_shifter wn=4u: 0.35 ns tt, 0.50 ns slow; wider inputs only add input load
xls_n1 ls_b q gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xls_n2 ls qb gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xls_p1 ls_b ls vdrv vdrv sg13_hv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xls_p2 ls ls_b vdrv vdrv sg13_hv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* EDGE BUFFERS
* two hv inverters a side square the shifter's slow rising edge (delay.csv hv_inverter_fo4: 0.15 ns tt)
xb1_n a_b ls gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb1_p a_b ls vdrv vdrv sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xb2_n a a_b gnd gnd sg13_hv_nmos w={wdrv} l=0.45u as={0.3u*wdrv} ad={0.3u*wdrv} ps={2*wdrv+0.6u} pd={2*wdrv+0.6u}
xb2_p a a_b vdrv vdrv sg13_hv_pmos w={2*wdrv} l=0.45u as={0.6u*wdrv} ad={0.6u*wdrv} ps={4*wdrv+0.6u} pd={4*wdrv+0.6u}
xb3_n c_b ls_b gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb3_p c_b ls_b vdrv vdrv sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xb4_n c c_b gnd gnd sg13_hv_nmos w={wdrv} l=0.45u as={0.3u*wdrv} ad={0.3u*wdrv} ps={2*wdrv+0.6u} pd={2*wdrv+0.6u}
xb4_p c c_b vdrv vdrv sg13_hv_pmos w={2*wdrv} l=0.45u as={0.6u*wdrv} ad={0.6u*wdrv} ps={4*wdrv+0.6u} pd={4*wdrv+0.6u}

* STEERING DRIVERS
* Both devices of a driver are PMOS. An NMOS with its source on vlow has no overdrive left at
* the slow corner, while a PMOS with its gate at gnd pulls the node all the way down to vlow.
* a follows ls (vdrv when d is high), c follows ls_b.
xdp_up gp a vdrv vdrv sg13_hv_pmos w={2*wdrv} l=0.45u as={0.6u*wdrv} ad={0.6u*wdrv} ps={4*wdrv+0.6u} pd={4*wdrv+0.6u}
xdp_dn vlow c gp vdrv sg13_hv_pmos w={2*wdrv} l=0.45u as={0.6u*wdrv} ad={0.6u*wdrv} ps={4*wdrv+0.6u} pd={4*wdrv+0.6u}
xdn_up gn c vdrv vdrv sg13_hv_pmos w={2*wdrv} l=0.45u as={0.6u*wdrv} ad={0.6u*wdrv} ps={4*wdrv+0.6u} pd={4*wdrv+0.6u}
xdn_dn vlow a gn vdrv sg13_hv_pmos w={2*wdrv} l=0.45u as={0.6u*wdrv} ad={0.6u*wdrv} ps={4*wdrv+0.6u} pd={4*wdrv+0.6u}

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
