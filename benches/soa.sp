* soa: continuous-wave drive staircase at 2.44 GHz in 0.5 dB steps, for the device stress limit
.include benches/power_drive.spice
.csparam driver_rw=driver_rw

.control
set wr_singlescale
set wr_vecnames

* A short small-signal level (-30 dBm available) gives the corner's gain, and the staircase starts
* 0.5 dB under the drive for 14 dBm out, so that every corner's 14 dBm point is inside it. It
* climbs to 0 dBm available, the power bench's top level, for at most max_steps, and stops early
* at the end of the second step that takes the p half beyond a rating. The post script judges
* both halves and every device from the data.
let amp_small = 0.014142
let cycles_small = 20
let amp_top = 0.447214
let step_db = 0.5
let max_steps = 40
* The first step also carries the drive's onset, so it runs longer.
let cycles_first = 100
let cycles_step = 40
* 14 dBm into 100 ohm is 2.2415 V peak differential
let vout_14 = 2.2415

* small-signal level
reset
alter @vinp[sin] = [ 0 $&amp_small $&f0 0 0 0 ]
alter @vinn[sin] = [ 0 $&amp_small $&f0 0 0 180 ]
save v(rfout_p) v(rfout_n)
let tstop = cycles_small / f0
tran 4p $&tstop 0 4p
let vout = v(rfout_p) - v(rfout_n)
let window_start = (cycles_small - 8) / f0
meas tran vout_max max vout from=$&window_start to=$&tstop
meas tran vout_min min vout from=$&window_start to=$&tstop
let amp_start = amp_small * vout_14 / ((vout_max - vout_min) / 2) * 10^(-step_db / 20)
let steps = floor(20 * log10(amp_top / amp_start) / step_db) + 1
if steps gt max_steps
  let steps = max_steps
end
set start = "$&amp_start"
set count = "$&steps"
destroy all

echo "f0 = $&f0" > soa.param
echo "amp_start = $start" >> soa.param
echo "step_db = $&step_db" >> soa.param
echo "steps_planned = $count" >> soa.param
echo "cycles_first = $&cycles_first" >> soa.param
echo "cycles_step = $&cycles_step" >> soa.param
echo "iout_nominal = $&iout_nominal" >> soa.param

* one transient, paused at each step's end to raise the drive
reset
alter @vinp[sin] = [ 0 $start $&f0 0 0 0 ]
alter @vinn[sin] = [ 0 $start $&f0 0 0 180 ]
save v(sp) v(sn) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vsup) i(vsup)
save v(vdd_pin) v(vss_pin) v(xdut.xcore.xbal.np) v(xdut.xcore.xbal.nn)
save v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.gp) v(xdut.xcore.gn)
save v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg)
save v(xdut.xcore.xld.np) v(xdut.xcore.xld.nn) v(xdut.xcore.ddp) v(xdut.xcore.ddn)
save v(xdut.xcore.gdp) v(xdut.xcore.gdn) v(xdut.xcore.vcas_d) v(xdut.xcore.xdrv.sp) v(xdut.xcore.xdrv.sn)
let step = 1
while step lt $count
  let pause_at = (cycles_first + (step - 1) * cycles_step) / f0
  stop when time = $&pause_at
  let step = step + 1
end
let tstop = (cycles_first + ($count - 1) * cycles_step) / f0
tran 4p $&tstop 0 4p

* Peaks of the p half over the last 8 cycles of the step just run, against the ratings: the
* drains to the body and the gate-drain voltages that the power sweep found first beyond them.
let step = 1
let beyond = 0
while step lt $count
  let window = time gt (time[length(time) - 1] - 8 / f0)
  let ratio = vecmax(window * (v(xdut.xcore.dp) - v(vss_pin))) / 5.3
  let ratio_next = vecmax(window * (v(xdut.xcore.ddp) - v(vss_pin))) / 5.3
  if ratio_next gt ratio
    let ratio = ratio_next
  end
  let ratio_next = vecmax(window * abs(v(xdut.xcore.dp) - v(xdut.xcore.xout.cg))) / 3.3
  if ratio_next gt ratio
    let ratio = ratio_next
  end
  let ratio_next = vecmax(window * abs(v(xdut.xcore.xout.mp) - v(xdut.xcore.gp))) / 3.3
  if ratio_next gt ratio
    let ratio = ratio_next
  end
  let ratio_next = vecmax(window * abs(v(xdut.xcore.ddp) - v(xdut.xcore.vcas_d))) / 3.3
  if ratio_next gt ratio
    let ratio = ratio_next
  end
  if ratio gt 1
    let beyond = beyond + 1
  end
  if beyond gt 1
    break
  end

  let amp = $start * 10^(step * step_db / 20)
  alter @vinp[sin] = [ 0 $&amp $&f0 0 0 0 ]
  alter @vinn[sin] = [ 0 $&amp $&f0 0 0 180 ]
  resume
  let step = step + 1
end
echo "steps = $&step" >> soa.param

let iout = (2*v(vdd_pin) - v(xdut.xcore.xbal.np) - v(xdut.xcore.xbal.nn)) / balun_rw
let idrv = (2*v(vdd_pin) - v(xdut.xcore.xld.np) - v(xdut.xcore.xld.nn)) / driver_rw
wrdata soa.data iout idrv v(sp) v(sn) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vsup) i(vsup) v(vss_pin) v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg) v(xdut.xcore.ddp) v(xdut.xcore.ddn) v(xdut.xcore.gdp) v(xdut.xcore.gdn) v(xdut.xcore.vcas_d) v(xdut.xcore.xdrv.sp) v(xdut.xcore.xdrv.sn)
.endc
.end
