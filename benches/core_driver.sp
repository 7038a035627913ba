* core_driver: driver alone, peak differential gain into its centre-tapped Q7 load at 3 mA a side
.include spice/networks.spice
.param i_side=3m

Vsup vsup 0 {vdd}
Vsense vsup tap 0
Xld outp outn tap driver_load

* output-stage gates behind their 5 pF couplings, as an ideal load
XCcp outp gp cap_cmim w=57.7u l=57.7u
XCcn outn gn cap_cmim w=57.7u l=57.7u
Cgp gp 0 1.1p
Cgn gn 0 1.1p
Rgp gp 0 10k
Rgn gn 0 10k

* vbias from a servo on the supply current, as the bias block sets it from a mirror
Bservo servo 0 V = max(0.2, min(2.0, 0.9 + 1000*(2*i_side - i(Vsense))))
Rservo servo vbias 1meg
Cservo vbias 0 1u
Vcas vcas 0 2.04

Vinp sp 0 dc 0 ac 0.5
Vinn sn 0 dc 0 ac 0.5 180
Cinp sp inp 10p
Cinn sn inn 10p

Xdut inp inn outp outn vcas vbias vsup 0 driver

.control
op
let idle_ma = i(vsense) * 1e3 / 2
let vbias_v = v(vbias)
print idle_ma vbias_v
ac lin 301 1.5g 4.5g
let gain = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
meas ac gain_peak max gain
let gain_db = db(gain_peak)
print gain_db
.endc
.end
