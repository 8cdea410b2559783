* SWITCHES
* Each copy is sized as xtrack_p in rz_core, with its gate held vgs_track or vgs_reset above its
* source as the bootstrap drivers hold them. Both sources sit on level, and 100 uA through
* each gives Ron at a few mV of Vds.
vlevel level 0 0
vtrack_gate track_gate level {vgs_track}
vreset_gate reset_gate level {vgs_reset}
itrack 0 track_drain dc 100u ac 1
ireset 0 reset_drain 100u
xtrack track_drain track_gate level 0 sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xreset reset_drain reset_gate level 0 sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u

* RESISTOR
* sized as the track resistor in rz_load
iresistor 0 resistor dc 1m ac 1
xresistor resistor 0 0 rppd w=10u l=3.58u
