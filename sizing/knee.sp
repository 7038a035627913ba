* knee of one output half at 43 mA peak
* the slow card (toxo 1.04) runs at 85 C and 3.0 V, every other card at 27 C and 3.3 V
.param slow = {sg13g2_hv_nmos_toxo > 1.02}
.param tc = {slow ? 85 : 27}
.param vdd = {slow ? 3.0 : 3.3}
.temp {tc}
.csparam tc = {tc}
.csparam vdd = {vdd}

* paths are from the run folder, three levels below the project (build/sizing/knee)
.include ../../../build/xschem/output_stage.spice
.include ../../../spice/networks.spice
.csparam balun_rw = {balun_rw}

* the p half under test, the n half off
Xout g g g g 0 0 0 0 d dn vcas 0 output_stage
Vg g 0 1.3
Vd d 0 {vdd}
Vdn dn 0 {vdd}
Vcas vcas 0 {vdd}

.control
rusage cputime
echo "knee at $&tc C, vcas $&vdd V"

* gate bias for 43 mA with the drain at the supply
dc Vg 0.8 2 1m
let id = -i(Vd)
meas dc vg_pk find v(g) when id=43m
echo "gate for 43 mA: $&vg_pk V"
alter Vg dc = $&vg_pk

* drain sweep at that gate voltage
dc Vd 0 $&vdd 1m
let id = -i(Vd)
let isat = id[length(id) - 1]
meas dc vknee10 when id=$&isat*0.9 rise=1
meas dc vknee5 when id=$&isat*0.95 rise=1
let drop = 43m * balun_rw
let knee10 = vknee10 + drop
let knee5 = vknee5 + drop
print isat balun_rw drop knee10 knee5
wrdata knee.dat id v(xout.mp)
rusage cputime
.endc
.end
