* tone: whole amplifier, 2.44 GHz at -25 dBm available input
.include spice/enkamp.spice
.include benches/nominal.spice
.param en_start=0
.include benches/fixture.spice
.param f0=2.44g pav_dbm=-25
* each leg's open-circuit amplitude for the available power into 100 ohm differential
.param vleg={sqrt(200*1e-3*10**(pav_dbm/10))}
.csparam f0=f0
.csparam pav_dbm=pav_dbm
.csparam balun_rw=balun_rw
.csparam iout_nominal=iout_nominal

Vinp sp 0 sin(0 {vleg} {f0} 0 0 0)
Vinn sn 0 sin(0 {vleg} {f0} 0 0 180)
Rsp sp rfin_p 50
Rsn sn rfin_n 50
Rlp rfout_p 0 50
Rln rfout_n 0 50
Xdut rfin_p rfin_n pad_p pad_n vdd_pin vss_pin iref en_pin ib0 ib1 pc0 pc1 pc2 enkamp
.include benches/output_pads.spice

.control
save v(rfout_p) v(rfout_n) v(vdd_pin) v(xdut.xcore.xbal.np) v(xdut.xcore.xbal.nn)
tran 2p 24.6n 0 2p
linearize v(rfout_p) v(rfout_n) v(vdd_pin) v(xdut.xcore.xbal.np) v(xdut.xcore.xbal.nn)
let vout = v(rfout_p) - v(rfout_n)
let iout = (2*v(vdd_pin) - v(xdut.xcore.xbal.np) - v(xdut.xcore.xbal.nn)) / balun_rw
set wr_vecnames
set wr_singlescale
wrdata tone.data vout iout
echo "f0 = $&f0" > tone.param
echo "pav_dbm = $&pav_dbm" >> tone.param
echo "iout_nominal = $&iout_nominal" >> tone.param
.endc
.end
