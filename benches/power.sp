enkamp power: drive sweep at 2.44 GHz for compression, PAE, Psat and drain stress
.include spice/enkamp.spice
.include benches/nominal.spice
.csparam balun_rw={balun_rw}
.csparam iout_nominal={iout_nominal}

Xdut rfin_p rfin_n rfout_p rfout_n vdd_pin vss_pin iref en_pin ib0 ib1 enkamp

* anti-phase drive from 50 ohm per leg, amplitude set per level below
Vsp src_p 0 dc 0 sin(0 10m 2.44g 0 0 0)
Rsp src_p rfin_p 50
Vsn src_n 0 dc 0 sin(0 10m 2.44g 0 0 180)
Rsn src_n rfin_n 50

* load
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

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(src_p) v(src_n) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vdd_bench) vbench#branch
save v(vdd_pin) v(xdut.xcore.xbal.np) v(xdut.xcore.xbal.nn) v(xdut.xcore.vssi)
save v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.gp) v(xdut.xcore.gn)
save v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg)

* bias point the transients start from
op
let iout = (v(vdd_pin)-v(xdut.xcore.xbal.np))/balun_rw + (v(vdd_pin)-v(xdut.xcore.xbal.nn))/balun_rw
let inom = iout*0 + iout_nominal
wrdata power_op.data iout inom
destroy all

* source amplitudes (V peak per leg) for -30 to -3 dBm available, 3 dB steps
foreach amp 0.014142 0.019976 0.028217 0.039858 0.056300 0.079527 0.11234 0.15868 0.22414 0.31623
  alter @vsp[sin] = [ 0 $amp 2.44g 0 0 0 ]
  alter @vsn[sin] = [ 0 $amp 2.44g 0 0 180 ]
  tran 4p 16.3935n 0 4p
  let vsupply = v(vdd_bench)
  let isupply = -vbench#branch
  wrdata power_$amp.data v(src_p) v(src_n) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) vsupply isupply v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg) v(xdut.xcore.vssi)
  destroy all
end
.endc
.end
