.subckt rz_core dvdd gnd vdrv vboot phi_t phi_r hold x_p x_n outp outn

* OUTPUT LEGS
* A switch's drain (the inner diffusions) faces out, where the junction loads the track time constant.
xtrack_p outp gtp x_p gnd sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; mos.csv hv_nmos L=0.45 slow Vgs=1.8: Ron*W = vdsat/(2 Id) = 2.0 kohm um
xreset_p outp grp y_p gnd sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xtrack_n outn gtn x_n gnd sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xreset_n outn grn y_n gnd sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xload_p x_p gnd gnd rppd w=10u l=3.58u ; kit rppd 260 ohm/sq and 35 ohm um a head: 100 ohm, 0.45 mA/um at 4.5 mA
xreturn_p y_p gnd gnd rppd w=10u l=3.58u
xload_n x_n gnd gnd rppd w=10u l=3.58u
xreturn_n y_n gnd gnd rppd w=10u l=3.58u

* BOOTSTRAP DRIVERS
* Each switch is referred to the node that is its source while it conducts.
xdrive_tp phi_t gtp outp dvdd vdrv vboot gnd rz_driver
xdrive_tn phi_t gtn outn dvdd vdrv vboot gnd rz_driver
xdrive_rp phi_r grp y_p dvdd vdrv vboot gnd rz_driver
xdrive_rn phi_r grn y_n dvdd vdrv vboot gnd rz_driver

* OUTPUT CLAMPS
xshift_hold hold dvdd vdrv gnd hold_lo hold_hi rz_level_shifter wn=2u ; delay.csv level_shifter wn=2u: 0.37 ns tt, hold is static
xbuffer_hold hold_lo clamp vdrv gnd rz_inverter wn=1u wp=2u
xclamp_p outp clamp gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mos.csv hv_nmos L=0.45 slow Vgs=2.0: 0.9 kohm, holds out against leakage only
xclamp_n outn clamp gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
xwire_xp x_p gnd cparasitic c=30f
xwire_xn x_n gnd cparasitic c=30f
xwire_outp outp gnd cparasitic c=30f
xwire_outn outn gnd cparasitic c=30f
xwire_gtp gtp gnd cparasitic c=20f
xwire_gtn gtn gnd cparasitic c=20f
xwire_grp grp gnd cparasitic c=20f
xwire_grn grn gnd cparasitic c=20f
.ends rz_core


.subckt rz_driver phase gate source dvdd vdrv vboot gnd

* LEVEL SHIFTER
* Both edges come from NMOS with the 1.2 V phase on their gates, so neither waits for a
* ratioed PMOS pull-up. set_b is a pulse: it falls with the phase, and once off has fallen
* the stack opens and set_restore pulls it back to vdrv long before the phase falls again.
xinvert_n phase_b phase gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mos.csv lv_nmos L=0.13 slow Vgs=1.08: 0.25 mA, 24 fF in 50 ps
xinvert_p phase_b phase dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xset_arm set_b off set_mid gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xset_pull set_mid phase gnd gnd sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; mos.csv hv_nmos L=0.45 slow Vgs=1.1: 24 uA/um, 0.4 mA into 25 fF
xset_restore set_b off vdrv vdrv sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xset_keep set_b gnd vdrv vdrv sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mos.csv hv_pmos L=2 slow Vgs=2.0: 6 uA, holds set_b in a DC run

* STATE
xset on set_b vdrv vdrv sg13_hv_pmos w=12u l=0.4u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; mos.csv hv_pmos L=0.4 slow Vgs=2.0: 0.75 mA into 35 fF
xreset on phase_b gnd gnd sg13_hv_nmos w=24u l=0.45u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; mos.csv hv_nmos L=0.45 slow Vgs=1.1: 0.6 mA against 31 uA of hold
xhold on off vdrv vdrv sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PLATE SEQUENCE
* The bottom plate stays on gnd for two gate delays after the transfer PMOS opens, so the
* gate charge comes from the capacitor and not from the source. link then joins the plate
* to the source, and drops before the plate returns to gnd.
xbuffer_transfer on transfer_off vdrv gnd rz_inverter wn=3u wp=8u
xbuffer_off on off vdrv gnd rz_inverter wn=4u wp=10u
xdelay_late1 off late_b vdrv gnd rz_inverter wn=1u wp=2u
xdelay_late2 late_b late vdrv gnd rz_inverter wn=2u wp=4u
xlink_p1 link_mid off vdrv vdrv sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlink_p2 link late link_mid vdrv sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlink_n1 link off gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlink_n2 link late gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BOOTSTRAP
* Off: gate held at gnd, capacitor charged from vboot with its bottom plate on gnd.
* On: capacitor between source and gate. PMOS bulks sit on top, the highest node in both phases.
xcapacitor top bottom cap_cmim w=36.5u l=36.5u ; 2.0 pF, 8 times the 0.25 pF on gate (mos.csv hv_nmos L=0.45 tt Vgs=2.0: Cgg = gm/(2 pi ft) = 1.5 fF/um)
xcharge vboot gate top top sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; mos.csv hv_pmos L=0.4 slow Vgs=2.0: 330 ohm, 0.7 ns against 2 pF
xtransfer gate transfer_off top top sg13_hv_pmos w=30u l=0.4u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u ; mos.csv hv_pmos L=0.4 slow Vgs=2.0: 220 ohm, 60 ps into gate
xdischarge gate off gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; mos.csv hv_nmos L=0.45 slow Vgs=2.0: 4 mA, gate below Vth in 0.1 ns
xground bottom late gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; mos.csv hv_nmos L=0.45 tt Vgs=2.4: 180 ohm under the gate charge current
xlink bottom link source gnd sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mos.csv hv_nmos L=0.45 slow Vgs=1.5: 330 ohm, 25 ps against the plate load
xwire_bottom bottom gnd cparasitic c=20f ; bottom plate to substrate
.ends rz_driver


.subckt rz_level_shifter in dvdd vdrv gnd lo hi wn=4u
xinvert_n in_b in gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvert_p in_b in dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpull_lo lo in gnd gnd sg13_hv_nmos w={wn} l=0.45u as={0.34u*wn} ad={0.34u*wn} ps={2*wn+0.68u} pd={2*wn+0.68u}
xpull_hi hi in_b gnd gnd sg13_hv_nmos w={wn} l=0.45u as={0.34u*wn} ad={0.34u*wn} ps={2*wn+0.68u} pd={2*wn+0.68u}
xkeep_lo lo hi vdrv vdrv sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkeep_hi hi lo vdrv vdrv sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends rz_level_shifter


.subckt rz_inverter in out supply gnd wn=1u wp=2u
xn out in gnd gnd sg13_hv_nmos w={wn} l=0.45u as={0.34u*wn} ad={0.34u*wn} ps={2*wn+0.68u} pd={2*wn+0.68u}
xp out in supply supply sg13_hv_pmos w={wp} l=0.45u as={0.34u*wp} ad={0.34u*wp} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends rz_inverter
