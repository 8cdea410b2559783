.subckt rz_load dvdd gnd vdrv hold x_p x_n y_p y_n outp outn

* TRACK AND RESET RESISTORS
* kit rppd 260 ohm/sq and 35 ohm um a head: 100 ohm, 0.45 mA/um at 4.5 mA
xload_p x_p gnd gnd rppd w=10u l=3.58u
xreturn_p y_p gnd gnd rppd w=10u l=3.58u
xload_n x_n gnd gnd rppd w=10u l=3.58u
xreturn_n y_n gnd gnd rppd w=10u l=3.58u

* OUTPUT CLAMPS
* hold changes only at power-down entry and exit, so a plain ratioed shifter is fast enough here.
xhold_invert_n hold_b hold gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_invert_p hold_b hold dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* delay.csv level_shifter wn=2u: 0.37 ns tt
xhold_pull_lo hold_lo hold gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_pull_hi hold_hi hold_b gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_keep_lo hold_lo hold_hi vdrv vdrv sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_keep_hi hold_hi hold_lo vdrv vdrv sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclamp_drive_n clamp hold_lo gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclamp_drive_p clamp hold_lo vdrv vdrv sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mos.csv hv_nmos L=0.45 slow Vgs=2.0: 0.9 kohm, against leakage only
xclamp_p outp clamp gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclamp_n outn clamp gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
xwire_xp x_p gnd cparasitic c=30f
xwire_xn x_n gnd cparasitic c=30f
xwire_outp outp gnd cparasitic c=30f
xwire_outn outn gnd cparasitic c=30f
.ends rz_load
