kit device with a terminal missing
xm1 d g s sg13_hv_nmos w=1u l=1u
.end
