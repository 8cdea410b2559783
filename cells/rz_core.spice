.subckt rz_core dvdd gnd vdrv vboot phi_t phi_r x_p x_n y_p y_n outp outn

* OUTPUT LEGS
* The inner diffusions (drain) of each switch face out, whose junction load sets the track time constant.
xtrack_p outp gtp x_p gnd sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; mos.csv hv_nmos L=0.45 slow Vgs=1.8: vdsat/(2 Id) = 2.0 kohm um, 25 ohm at 80 um
xreset_p outp grp y_p gnd sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xtrack_n outn gtn x_n gnd sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xreset_n outn grn y_n gnd sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u

* BOOTSTRAP DRIVERS
* Each switch is referred to the node that is its source while it conducts.
xdrive_tp phi_t gtp outp dvdd vdrv vboot gnd rz_driver
xdrive_tn phi_t gtn outn dvdd vdrv vboot gnd rz_driver
xdrive_rp phi_r grp y_p dvdd vdrv vboot gnd rz_driver
xdrive_rn phi_r grn y_n dvdd vdrv vboot gnd rz_driver
.ends rz_core


.subckt rz_driver phase gate source dvdd vdrv vboot gnd

* LEVEL SHIFTER
* Both edges start at an NMOS with the 1.2 V phase on its gate, so neither waits for a ratioed
* PMOS pull-up. set_b only pulses low: the stack opens as soon as off falls, and set_restore
* lifts it back to vdrv long before the phase falls again. set_mid then floats, and the falling
* phase kicks it below gnd, which puts 3.3 V across xset_arm at the fast corner.
xinvert_n phase_b phase gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvert_p phase_b phase dvdd dvdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mos.csv lv_pmos L=0.13 slow Vgs=1.05: 0.38 mA into 60 fF
xset_arm set_b off set_mid gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mos.csv hv_nmos L=0.45 slow Vgs=2.0: 0.8 mA, twice the pull
xset_pull set_mid phase gnd gnd sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; mos.csv hv_nmos L=0.45 slow Vgs=1.1: 24 uA/um, 0.4 mA into 25 fF
xset_restore set_b off vdrv vdrv sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mos.csv hv_pmos L=0.4 slow Vgs=2.0: 0.13 mA
xset_keep set_b gnd vdrv vdrv sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mos.csv hv_pmos L=2 slow Vgs=2.0: 6 uA, defines set_b in a DC run

* STATE
xset on set_b vdrv vdrv sg13_hv_pmos w=12u l=0.4u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; mos.csv hv_pmos L=0.4 slow Vgs=2.0: 0.75 mA into 35 fF
xreset on phase_b gnd gnd sg13_hv_nmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; mos.csv hv_nmos L=0.45 slow Vgs=1.1: 0.8 mA
xhold on off vdrv vdrv sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mos.csv hv_pmos L=0.4 slow Vgs=2.0: 31 uA, a 25th of xreset

* GATE DRIVE
xbuffer_transfer on transfer_off vdrv gnd rz_inverter wn=3u wp=8u ; delay.csv hv_inverter_fo4: 0.15 ns tt a stage, 45 fF of xtransfer gate
xbuffer_off on off vdrv gnd rz_inverter wn=4u wp=12u ; delay.csv hv_inverter_fo4: 0.15 ns tt a stage, 60 fF
xdelay_late1 off late_b vdrv gnd rz_inverter wn=1u wp=6u
xdelay_late2 late_b late vdrv gnd rz_inverter wn=4u wp=4u ; delay.csv hv_inverter_fo4: two stages, 0.2 ns tt

* PLATE SEQUENCE
* The bottom plate is linked to the source by on, one stage ahead of xtransfer, so the plate
* already sits on the source when the gate crosses its threshold, in track and reset alike.
* The gate's turn-on charge then comes through xlink from the source node.
* phase_b opens the ground stack one stage before on rises, and late closes it two stages after
* off rises. xlink_keep holds the plate on the source while the gate discharges, because a
* floating plate is kicked by xtransfer's gate and takes the gate with it.
xlink bottom on source gnd sg13_hv_nmos w=64u l=0.45u ng=8 as=14.56p ad=12.16p ps=99.28u pd=67.04u ; mos.csv hv_nmos L=0.45 slow Vgs=1.5: 40 ohm, whose drop under the gate charge current depends on the source level
xlink_keep bottom late_b source gnd sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; mos.csv hv_nmos L=0.45 slow Vgs=1.5: 0.2 kohm, holds the plate while xlink opens at a source-dependent level of on
xground bottom late ground_mid gnd sg13_hv_nmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; mos.csv hv_nmos L=0.45 slow Vgs=1.8: 65 ohm
xground_arm ground_mid phase_b gnd gnd sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; mos.csv lv_nmos L=0.13 slow Vgs=1.1: 45 ohm, sees at most the source level

* BOOTSTRAP
* PMOS bulks sit on top, which is the highest node in both phases.
* The precharge path (xcharge and the ground stack, about 0.3 kohm against 4 pF at slow) settles
* within the other phase, so the plate voltage carries no history of the previous code.
xcapacitor top bottom cap_cmim w=73u l=36.5u ; 4.0 pF, 16 times the 0.25 pF on gate, so the gate and well charge that depends on the source level moves Vgs by half as much as at 2 pF
xcharge vboot gate top top sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; mos.csv hv_pmos L=0.4 slow Vgs=2.0: 165 ohm
xtransfer gate transfer_off top top sg13_hv_pmos w=30u l=0.4u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u ; mos.csv hv_pmos L=0.4 slow Vgs=2.0: 220 ohm, 60 ps into gate
xdischarge gate off gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; mos.csv hv_nmos L=0.45 slow Vgs=2.0: 4 mA, gate below Vth in 0.1 ns
.ends rz_driver


.subckt rz_inverter in out supply gnd wn=1u wp=2u
xn out in gnd gnd sg13_hv_nmos w={wn} l=0.45u as={0.34u*wn} ad={0.34u*wn} ps={2*wn+0.68u} pd={2*wn+0.68u}
xp out in supply supply sg13_hv_pmos w={wp} l=0.45u as={0.34u*wp} ad={0.34u*wp} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends rz_inverter
