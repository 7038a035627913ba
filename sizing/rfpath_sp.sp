* enkamp RF path, 4-port S-parameters with ideal bias
.param vsup=3.3
.param iq_out=3.5m
.param vcas_drv=2.2
.temp 27
.option method=gear reltol=1e-4

.include ../xschem/stab.spice
.include ../xschem/driver.spice
.include ../xschem/output_stage.spice
.include ../../../spice/networks.spice

* ports
V1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
V2 rfin_n 0 dc 0 ac 1 portnum 2 z0 50
V3 rfout_p 0 dc 0 ac 1 portnum 3 z0 50
V4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50

* supply and ideal bias
Vsup vdd 0 {vsup}
Vss vss 0 0
Iref vdd vbias 75u
Xref vbias vbias vss vss sg13_hv_nmos w=5u l=0.45u ng=1
Vcasd vcasd 0 {vcas_drv}

* output gate rail servo: solved exactly at the operating point, frozen at RF by the 1 F
Bint 0 int i={iq_out - (2*v(tap) - v(xbal.np) - v(xbal.nn))/(2*balun_rw)}
Cint int 0 1
Erail vrail 0 int 0 1
.nodeset v(int)=0.8

* input legs
Xin_p rfin_p sm_p sb_p g_p vss input_net
Xstab_p rfin_p sb_p sm_p vss stab
Xin_n rfin_n sm_n sb_n g_n vss input_net
Xstab_n rfin_n sb_n sm_n vss stab

Xdrv g_p g_n dd_p dd_n vcasd vbias vdd vss driver
Xload dd_p dd_n vdd driver_load

* coupling and output gate bias
XCc_p dd_p og_p cap_cmim w=80e-6 l=80e-6 m=1
XCc_n dd_n og_n cap_cmim w=80e-6 l=80e-6 m=1
XRg_p vrail og_p vss rppd w=1e-6 l=38.6e-6 b=0 m=1
XRg_n vrail og_n vss rppd w=1e-6 l=38.6e-6 b=0 m=1

Xout og_p og_n od_p od_n vdd vss output_stage
Xbal od_p od_n tap balun
Vtap vdd tap 0
Xon_p od_p rfout_p vss output_net
Xon_n od_n rfout_n vss output_net

.control
rusage cputime
op
let iout = (2*v(tap) - v(xbal.np) - v(xbal.nn))/(2*@r.xbal.r1[resistance])
let isup = -i(Vsup)
print v(vrail) v(vbias) v(xout.mp) v(xdrv.sp) v(od_p) v(g_p) iout isup

* in band
sp lin 21 2.4g 2.4835g
let sdd11 = (S_1_1 - S_1_2 - S_2_1 + S_2_2)/2
let sdd21 = (S_3_1 - S_3_2 - S_4_1 + S_4_2)/2
let sdd22 = (S_3_3 - S_3_4 - S_4_3 + S_4_4)/2
let s21_min = vecmin(db(sdd21))
let s21_max = vecmax(db(sdd21))
let s11_max = vecmax(db(sdd11))
let s22_max = vecmax(db(sdd22))
print s21_min s21_max s11_max s22_max

* stability, 10 MHz to 10 GHz, both modes
sp dec 100 10meg 10g
let a11 = (S_1_1 - S_1_2 - S_2_1 + S_2_2)/2
let a21 = (S_3_1 - S_3_2 - S_4_1 + S_4_2)/2
let a12 = (S_1_3 - S_1_4 - S_2_3 + S_2_4)/2
let a22 = (S_3_3 - S_3_4 - S_4_3 + S_4_4)/2
let delta = a11*a22 - a12*a21
let a11c = real(a11) - j(imag(a11))
let a22c = real(a22) - j(imag(a22))
let mu_dd = (1 - mag(a11)^2)/(mag(a22 - delta*a11c) + mag(a12*a21))
let mu2_dd = (1 - mag(a22)^2)/(mag(a11 - delta*a22c) + mag(a12*a21))
let b11 = (S_1_1 + S_1_2 + S_2_1 + S_2_2)/2
let b21 = (S_3_1 + S_3_2 + S_4_1 + S_4_2)/2
let b12 = (S_1_3 + S_1_4 + S_2_3 + S_2_4)/2
let b22 = (S_3_3 + S_3_4 + S_4_3 + S_4_4)/2
let deltc = b11*b22 - b12*b21
let b11c = real(b11) - j(imag(b11))
let b22c = real(b22) - j(imag(b22))
let mu_cc = (1 - mag(b11)^2)/(mag(b22 - deltc*b11c) + mag(b12*b21))
let mu2_cc = (1 - mag(b22)^2)/(mag(b11 - deltc*b22c) + mag(b12*b21))
let mu_dd_min = vecmin(mu_dd)
let mu2_dd_min = vecmin(mu2_dd)
let mu_cc_min = vecmin(mu_cc)
let mu2_cc_min = vecmin(mu2_cc)
print mu_dd_min mu2_dd_min mu_cc_min mu2_cc_min
meas sp f_mu_dd when mu_dd=mu_dd_min
let gdd = db(a21)
let gcc = db(b21)
wrdata rfpath_sp.dat mu_dd mu_cc gdd gcc
rusage cputime
.endc
.end
