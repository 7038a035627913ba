* core_output: output stage alone, gain from its gates into the balun and loads at 6 mA a side
.include spice/networks.spice
.param i_side=6m

Vsup vsup 0 {vdd}
Vsense vsup tap 0
Xbal dp dn tap balun
Xtraps dp dn 0 drain_traps
Xoutp dp pad_p 0 output_leg
Xoutn dn pad_n 0 output_leg
.include benches/output_pads.spice
Rlp rfout_p 0 50
Rln rfout_n 0 50

* The gate rail comes from a servo on the supply current in place of the replica
* loop, so that every corner is judged at the nominal idle current. The RC keeps it off at RF.
Bservo servo 0 V = max(0.2, min(2.0, 0.8 + 1000*(2*i_side - i(Vsense))))
Rservo servo rail 1meg
Cservo rail 0 1u
XRgp rail gp 0 rppd w=1u l=38u b=0 m=1
XRgn rail gn 0 rppd w=1u l=38u b=0 m=1

Vinp sp 0 dc 0 ac 0.5
Vinn sn 0 dc 0 ac 0.5 180
XCcp sp gp cap_cmim w=57.7u l=57.7u
XCcn sn gn cap_cmim w=57.7u l=57.7u

Xdut gp gp gp gp gn gn gn gn dp dn vsup 0 output_stage

.control
op
let idle_ma = i(vsense) * 1e3 / 2
let rail_v = v(rail)
print idle_ma rail_v
ac lin 1 2.44g 2.44g
let gain_db = db(mag(v(rfout_p) - v(rfout_n)) / mag(v(gp) - v(gn)))
let cin_pf = abs(imag(i(vinp))) / mag(v(gp)) / (2 * pi * 2.44e9) * 1e12
print gain_db cin_pf
.endc
.end
