* startup: output-stage current after enable rises at 1 us
.include spice/enkamp.spice
.include benches/nominal.spice
.param en_start=1u
.include benches/fixture.spice
.csparam balun_rw=balun_rw
.csparam iout_nominal=iout_nominal

Rsp rfin_p 0 50
Rsn rfin_n 0 50
Rlp rfout_p 0 50
Rln rfout_n 0 50
Xdut rfin_p rfin_n pad_p pad_n vdd_pin vss_pin iref en_pin ib0 ib1 pc0 pc1 pc2 enkamp
.include benches/output_pads.spice

.control
set wr_singlescale
set wr_vecnames
save v(vdd_pin) v(xdut.xcore.xbal.np) v(xdut.xcore.xbal.nn) v(en_src)
tran 5n 15u 0 5n
let iout = (2*v(vdd_pin) - v(xdut.xcore.xbal.np) - v(xdut.xcore.xbal.nn)) / balun_rw
wrdata startup.data iout v(en_src)
echo "iout_nominal = $&iout_nominal" > startup.param
.endc
.end
