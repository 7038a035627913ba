enkamp startup: output-stage current after enable
.include spice/enkamp.spice
.include benches/nominal.spice
.csparam balun_rw={balun_rw}
.csparam iout_nominal={iout_nominal}

Xdut rfin_p rfin_n rfout_p rfout_n vdd_pin vss_pin iref en_pin ib0 ib1 enkamp

* quiet 50 ohm source and load per leg
Rsp rfin_p 0 50
Rsn rfin_n 0 50
Rlp rfout_p 0 50
Rln rfout_n 0 50

* bench supply and bond wires
Vbench vdd_bench 0 dc {vdd}
Lvdd1 vdd_bench vdd_w1 1n
Rvdd1 vdd_w1 vdd_pin 0.1
Lvdd2 vdd_bench vdd_w2 1n
Rvdd2 vdd_w2 vdd_pin 0.1
Lvss1 0 vss_w1 1n
Rvss1 vss_w1 vss_pin 0.1
Lvss2 0 vss_w2 1n
Rvss2 vss_w2 vss_pin 0.1
Lvss3 0 vss_w3 1n
Rvss3 vss_w3 vss_pin 0.1
Lvss4 0 vss_w4 1n
Rvss4 vss_w4 vss_pin 0.1

* reference, enable and code 10
Iref vdd_bench iref dc 50u
* enable edge at 1 us
Ven en_src 0 dc 0 pulse(0 {vdd} 1u 10n 10n 1 2)
Ren en_src en_pin 1k
Rib1 vdd_bench ib1 1k
Rib0 ib0 0 1k

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(vdd_pin) v(xdut.xcore.xbal.np) v(xdut.xcore.xbal.nn) v(en_src)
tran 5n 15u 0 5n
let iout = (v(vdd_pin)-v(xdut.xcore.xbal.np))/balun_rw + (v(vdd_pin)-v(xdut.xcore.xbal.nn))/balun_rw
let inom = iout*0 + iout_nominal
wrdata startup.data iout inom v(en_src)
.endc
.end
