* steps: a lower output-power step against the top one, continuous wave at 2.44 GHz
.include benches/power_drive.spice

* Pull-ups that lift every segment pin for the top step's levels; open, the fixture's code_pc holds.
Rtop0 vsup pc0 1e12
Rtop1 vsup pc1 1e12
Rtop2 vsup pc2 1e12

* nominal step, 3 dB a code below the top one, and the top step's own quiescent current
.param step_nominal_db={-3*(3-code_pc)}
.param iout_nominal_top={3m*(2*code_ib1+code_ib0+2)}
.param cw_expansion_db=0.2 cw_cycles=300 cw_top_cycles=150
.csparam step_nominal_db=step_nominal_db
.csparam iout_nominal_top=iout_nominal_top
.csparam cw_expansion_db=cw_expansion_db
.csparam cw_cycles=cw_cycles
.csparam cw_top_cycles=cw_top_cycles

.control
set wr_singlescale
set wr_vecnames

* The top step's small-signal gain places its drive for 14 dBm, as in power_cw, and the lower
* step runs at that drive. A third level, 0.5 dB across the step's nominal output from the
* second, brackets it for compression and PAE. The top step gives only its output, which settles
* within 0.05 dB in 150 cycles.
let amp_small = 0.014142
let cycles_small = 20
let cycles_cw = cw_cycles
let cycles_top = cw_top_cycles
let expansion_db = cw_expansion_db
let step_db = step_nominal_db
let across_db = 0.5
* 14 dBm into 100 ohm is 2.2415 V peak differential
let vout_14 = 2.2415
let pout_nominal = 14 + step_db

echo "f0 = $&f0" > steps.param
echo "cycles = $&cycles_cw" >> steps.param
echo "cycles_small = $&cycles_small" >> steps.param
echo "iout_nominal = $&iout_nominal" >> steps.param
echo "iout_nominal_top = $&iout_nominal_top" >> steps.param
echo "step_nominal_db = $&step_db" >> steps.param

* top step, small signal
reset
alter rtop0 = 1
alter rtop1 = 1
alter rtop2 = 1
alter @vinp[sin] = [ 0 $&amp_small $&f0 0 0 0 ]
alter @vinn[sin] = [ 0 $&amp_small $&f0 0 0 180 ]
save v(rfout_p) v(rfout_n)
let tstop = cycles_small / f0
tran 4p $&tstop 0 4p
let vout = v(rfout_p) - v(rfout_n)
let window_start = (cycles_small - 8) / f0
meas tran vout_max max vout from=$&window_start to=$&tstop
meas tran vout_min min vout from=$&window_start to=$&tstop
let amp_14 = amp_small * vout_14 / ((vout_max - vout_min) / 2) * 10^(-expansion_db / 20)
set amp = "$&amp_14"
destroy all

* top step at its 14 dBm drive
reset
alter rtop0 = 1
alter rtop1 = 1
alter rtop2 = 1
alter @vinp[sin] = [ 0 $amp $&f0 0 0 0 ]
alter @vinn[sin] = [ 0 $amp $&f0 0 0 180 ]
save v(sp) v(sn) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vsup) i(vsup)
save v(vdd_pin) v(vss_pin) v(xdut.xcore.xbal.np) v(xdut.xcore.xbal.nn)
save v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.gp) v(xdut.xcore.gn)
save v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg)
let tstop = cycles_top / f0
tran 4p $&tstop 0 4p
let iout = (2*v(vdd_pin) - v(xdut.xcore.xbal.np) - v(xdut.xcore.xbal.nn)) / balun_rw
wrdata steps_top.data iout v(sp) v(sn) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vsup) i(vsup) v(vss_pin) v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg)
destroy all

* the lower step, small signal
reset
alter @vinp[sin] = [ 0 $&amp_small $&f0 0 0 0 ]
alter @vinn[sin] = [ 0 $&amp_small $&f0 0 0 180 ]
save v(sp) v(sn) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vsup) i(vsup)
save v(vdd_pin) v(vss_pin) v(xdut.xcore.xbal.np) v(xdut.xcore.xbal.nn)
save v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.gp) v(xdut.xcore.gn)
save v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg)
let tstop = cycles_small / f0
tran 4p $&tstop 0 4p
let iout = (2*v(vdd_pin) - v(xdut.xcore.xbal.np) - v(xdut.xcore.xbal.nn)) / balun_rw
wrdata steps_small.data iout v(sp) v(sn) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vsup) i(vsup) v(vss_pin) v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg)
destroy all

* the lower step at the top step's 14 dBm drive
reset
alter @vinp[sin] = [ 0 $amp $&f0 0 0 0 ]
alter @vinn[sin] = [ 0 $amp $&f0 0 0 180 ]
save v(sp) v(sn) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vsup) i(vsup)
save v(vdd_pin) v(vss_pin) v(xdut.xcore.xbal.np) v(xdut.xcore.xbal.nn)
save v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.gp) v(xdut.xcore.gn)
save v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg)
let tstop = cycles_cw / f0
tran 4p $&tstop 0 4p
let iout = (2*v(vdd_pin) - v(xdut.xcore.xbal.np) - v(xdut.xcore.xbal.nn)) / balun_rw
wrdata steps_same.data iout v(sp) v(sn) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vsup) i(vsup) v(vss_pin) v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg)

* Its fundamental over the last 8 cycles places the third level across the nominal output. The
* half peak-to-peak swing read up to 0.05 dB off the fundamental that the post script takes, which
* put both levels on one side when the step landed within that of its nominal.
linearize v(rfout_p) v(rfout_n)
let window_first = floor((tstop - 8 / f0) / 4e-12)
let window_last = length(time) - 1
let vout = v(rfout_p)[window_first,window_last] - v(rfout_n)[window_first,window_last]
let phase = 2 * pi * f0 * time[window_first,window_last]
let vout_1 = 2 * sqrt(mean(vout * cos(phase))^2 + mean(vout * sin(phase))^2)
let pout_same = 10 * log10(vout_1^2 / 200 / 1m)
let offset_db = pout_nominal - pout_same - across_db
if pout_same lt pout_nominal
  let offset_db = pout_nominal - pout_same + across_db
end
let amp_top = $amp
let amp_across = amp_top * 10^(offset_db / 20)
set across = "$&amp_across"
destroy all

* the lower step across its nominal output
reset
alter @vinp[sin] = [ 0 $across $&f0 0 0 0 ]
alter @vinn[sin] = [ 0 $across $&f0 0 0 180 ]
save v(sp) v(sn) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vsup) i(vsup)
save v(vdd_pin) v(vss_pin) v(xdut.xcore.xbal.np) v(xdut.xcore.xbal.nn)
save v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.gp) v(xdut.xcore.gn)
save v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg)
let tstop = cycles_cw / f0
tran 4p $&tstop 0 4p
let iout = (2*v(vdd_pin) - v(xdut.xcore.xbal.np) - v(xdut.xcore.xbal.nn)) / balun_rw
wrdata steps_across.data iout v(sp) v(sn) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vsup) i(vsup) v(vss_pin) v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg)
destroy all
echo "done = 1" >> steps.param
.endc
.end
