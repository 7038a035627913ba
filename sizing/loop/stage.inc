* stand-in output stage, rail network and driver loads
.subckt stand_in rail vdd vbias_d vcas_d
xrgp rail gp 0 rppd w=1u l=38u b=0 m=1
xrgn rail gn 0 rppd w=1u l=38u b=0 m=1
xckp gp vdd cap_cmim w=58u l=58u m=1
xckn gn vdd cap_cmim w=58u l=58u m=1
xrcas vdd gcas 0 rppd w=1u l=20u b=0 m=1
xmop mp gp 0 0 sg13_hv_nmos w=600u l=0.45u ng=120 m=1
xmon mn gn 0 0 sg13_hv_nmos w=600u l=0.45u ng=120 m=1
xmcp dp gcas mp 0 sg13_hv_nmos w=600u l=0.45u ng=120 m=1
xmcn dn gcas mn 0 sg13_hv_nmos w=600u l=0.45u ng=120 m=1
* balun centre tap, about 1 ohm each side
rbp vdd ap 1
rbn vdd an 1
vidp ap dp 0
vidn an dn 0
* driver gate feed and cascode decoupling
xrbd vbias_d gd 0 rppd w=1u l=75u b=0 m=1
cgd gd 0 1p
ccd vcas_d 0 10p
.ends
