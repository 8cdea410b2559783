.subckt cascode avdd gnd vcas1 vcas2 vbleed sum_p sum_n x_p x_n

* BLEEDERS
* mos.csv hv_pmos L=2 tt Vov=0.5: 2.03 uA/um, so 246 um for 0.5 mA; the long channel keeps
* the bleed within 0.1 LSB while the summing node moves with the code
xbl_p sum_p vbleed avdd avdd sg13_hv_pmos w=246u l=2u ng=24 as=40p ad=40p ps=300u pd=300u
xbl_n sum_n vbleed avdd avdd sg13_hv_pmos w=246u l=2u ng=24 as=40p ad=40p ps=300u pd=300u

* FIRST CASCODE
* mos.csv hv_pmos L=0.4 tt Vov=0.45: 9.0 uA/um, so 500 um for 4.5 mA; at the 0.5 mA
* bleed alone gm/ID is about 11 (L=0.4 Vov=0.1), which sets the summing node's settling
xc1_p mid_p vcas1 sum_p sum_p sg13_hv_pmos w=500u l=0.4u ng=50 as=80p ad=80p ps=600u pd=600u
xc1_n mid_n vcas1 sum_n sum_n sg13_hv_pmos w=500u l=0.4u ng=50 as=80p ad=80p ps=600u pd=600u

* SECOND CASCODE
* half the first's density (mos.csv hv_pmos L=0.4 slow: Vsg 1.08 V against 1.22 V), so mid
* sits 1.1 V above gnd at slow and the first cascode keeps its Vdsat plus 0.2 V
xc2_p x_p vcas2 mid_p mid_p sg13_hv_pmos w=1000u l=0.4u ng=100 as=160p ad=160p ps=1200u pd=1200u
xc2_n x_n vcas2 mid_n mid_n sg13_hv_pmos w=1000u l=0.4u ng=100 as=160p ad=160p ps=1200u pd=1200u

* WIRE LOADS
* summing rails run past all 19 cells
xw_sp sum_p gnd cparasitic c=150f
xw_sn sum_n gnd cparasitic c=150f
xw_xp x_p gnd cparasitic c=50f
xw_xn x_n gnd cparasitic c=50f
.ends cascode
