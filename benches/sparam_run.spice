* four 50 ohm ports around Xdut, its bias point and the two sweeps of the sparam benches
.csparam balun_rw=balun_rw
.csparam iout_nominal=iout_nominal

* ports
V1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
V2 rfin_n 0 dc 0 ac 1 portnum 2 z0 50
V3 rfout_p 0 dc 0 ac 1 portnum 3 z0 50
V4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50

.control
set wr_singlescale
set wr_vecnames

* bias point the small-signal runs start from, straight by the transient operating point as in
* the power benches, because the default one stalls at tt since the 8-cell base segment
optran 0 0 0 10n 2u 0
op
let iout = (2*v(vdd_pin) - v(xdut.xcore.xbal.np) - v(xdut.xcore.xbal.nn)) / balun_rw
let inom = iout*0 + iout_nominal
wrdata sparam_op.data iout inom

* wide sweep for mu, linear sweep across the band
sp dec 40 10meg 10g
wrdata sparam_wide.data S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 18 2.4g 2.4835g
wrdata sparam_band.data S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
