* three-stage ring starved from a shared supply node, for the ring structure test
.subckt vco vdd vss vctrl nbias band0 band1 band2 band3 band4 out
Nmirror pdiode nbias vss vss nmos_rvt l=40n nfin=4
Ndiode pdiode pdiode vdd vdd pmos_lvt l=40n nfin=4
Nstarve rail pdiode vdd vdd pmos_lvt l=40n nfin=8
Np1 a c rail rail pmos_lvt l=40n nfin=8
Nn1 a c vss vss nmos_lvt l=40n nfin=8
Np2 b a rail rail pmos_lvt l=40n nfin=8
Nn2 b a vss vss nmos_lvt l=40n nfin=8
Np3 c b rail rail pmos_lvt l=40n nfin=8
Nn3 c b vss vss nmos_lvt l=40n nfin=8
Nbuf out c vdd vdd pmos_rvt l=20n nfin=2
Nbufn out c vss vss nmos_rvt l=20n nfin=2
Ca a vss 4f
Cb b vss 4f
Cc c vss 4f
.ends
