* quiescent: idle supply power and output-stage current, no drive
.include spice/enkamp.spice
.include benches/nominal.spice
.param en_start=0
.include benches/fixture.spice
.csparam iout_nominal=iout_nominal
.csparam balun_rw=balun_rw

Rsp rfin_p 0 50
Rsn rfin_n 0 50
Rlp rfout_p 0 50
Rln rfout_n 0 50
Xdut rfin_p rfin_n pad_p pad_n vdd_pin vss_pin iref en_pin ib0 ib1 pc0 pc1 pc2 enkamp
.include benches/output_pads.spice

.control
save v(vsup) i(vsup) v(vdd_pin) v(xdut.xcore.xbal.np) v(xdut.xcore.xbal.nn)
tran 10n 20u 0 10n uic
let iout = (2*v(vdd_pin) - v(xdut.xcore.xbal.np) - v(xdut.xcore.xbal.nn)) / balun_rw
let psup = -v(vsup) * i(vsup)
meas tran iout_avg avg iout from=18u to=20u
meas tran psup_avg avg psup from=18u to=20u
let power_mw = psup_avg * 1e3
let iout_ma = iout_avg * 1e3
let iout_error_pct = 100 * (iout_avg - iout_nominal) / iout_nominal
print power_mw iout_ma iout_error_pct
.endc
.end
