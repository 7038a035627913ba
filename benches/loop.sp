enkamp loop: replica loop gain by Tian's probe in the gate rail
.include spice/enkamp.spice
.include benches/nominal.spice
.csparam balun_rw={balun_rw}
.csparam iout_nominal={iout_nominal}

Xdut rfin_p rfin_n rfout_p rfout_n vdd_pin vss_pin iref en_pin ib0 ib1 rail_drv rail enkamp_core

* probe: 0 V from the rail (+) to the op-amp output, 0 A pushed into the rail
Vprobe rail rail_drv dc 0 ac 1
Iprobe 0 rail dc 0 ac 0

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
Ven en_src 0 dc {vdd}
Ren en_src en_pin 1k
Rib1 vdd_bench ib1 1k
Rib0 ib0 0 1k

.control
set wr_singlescale
set wr_vecnames
save v(rail) v(rail_drv) vprobe#branch v(xdut.vddi) v(xdut.xbal.np) v(xdut.xbal.nn)

* bias point the AC runs start from
op
let iout = (v(xdut.vddi)-v(xdut.xbal.np))/balun_rw + (v(xdut.vddi)-v(xdut.xbal.nn))/balun_rw
let inom = iout*0 + iout_nominal
wrdata loop_op.data iout inom

* voltage injection
ac dec 20 1 10g
wrdata loop_voltage.data v(rail) v(rail_drv)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 10g
wrdata loop_current.data vprobe#branch
.endc
.end
