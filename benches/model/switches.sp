* SWITCH
* The 4kTR check needs a switch held on at an operating point, which the clocked core never
* has, so it runs on a copy sized as xtrack_p in rz_core with its gate held vgs_track above its
* source, as the bootstrap driver holds it. 100 uA through it gives Ron at a few mV of Vds.
vlevel level 0 0
vtrack_gate track_gate level {vgs_track}
itrack 0 track_drain dc 100u ac 1
xtrack track_drain track_gate level 0 sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u

* RESISTOR
* sized as the track resistor in rz_load
iresistor 0 resistor dc 1m ac 1
xresistor resistor 0 0 rppd w=10u l=3.58u
