.subckt dac_core avdd dvdd clk outp outn
xrz avdd clk outp outn rz_core
xfollow avdd vlow 0 0 sg13_hv_nmos w=1u l=1u
.ends

.subckt rz_core avdd clk outp outn
xtrack x gtp outp 0 sg13_hv_nmos w=20u l=0.45u
xreset outp grp y 0 sg13_hv_nmos w=20u l=0.45u
xrx x 0 0 rppd w=1u l=1u
xry y 0 0 rppd w=1u l=1u
xboot avdd y cap_cmim w=5u l=5u
.ends
