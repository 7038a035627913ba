* power_cw: continuous wave at 2.44 GHz around 14 dBm out, for PAE, compression and harmonics
.include benches/power_drive.spice

* the levels' expected expansion at 14 dBm and their length, which a lower bias code raises (see
* the lets below)
.param cw_expansion_db=0.2 cw_cycles=300
.csparam cw_expansion_db=cw_expansion_db
.csparam cw_cycles=cw_cycles

.control
set wr_singlescale
set wr_vecnames

* A short small-signal level (-30 dBm available) gives the corner's gain, which places the two
* continuous-wave levels 1 dB either side of the drive for 14 dBm out. Class AB expands by 0.2 to
* 0.4 dB there at code 10, so the centre sits 0.2 dB under the small-signal estimate. The lower
* codes expand further (about 2 dB at code 00, tt), and a run at one sets cw_expansion_db with --at.
* The post script still fails when the levels miss 14 dBm.
let amp_small = 0.014142
let cycles_small = 20
* 300 cycles let the supply current settle within the post script's bound (0.15 mA between the
* last two 50-cycle windows) at every corner. At code 00 it settles more slowly (0.16 mA after 300
* cycles at tt), and a run there sets cw_cycles.
let cycles_cw = cw_cycles
let expansion_db = cw_expansion_db
let spread_db = 1
* 14 dBm into 100 ohm is 2.2415 V peak differential
let vout_14 = 2.2415

echo "f0 = $&f0" > power.param
echo "cycles = $&cycles_cw" >> power.param
echo "cycles_small = $&cycles_small" >> power.param
echo "levels = 3" >> power.param
echo "iout_nominal = $&iout_nominal" >> power.param

* small-signal level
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
set small = "$&amp_small"
wrdata power_{$small}.data iout v(sp) v(sn) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vsup) i(vsup) v(vss_pin) v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg)

* gain from the peaks of the last 8 cycles; the source is 2 amp_small differential
let vout = v(rfout_p) - v(rfout_n)
let window_start = (cycles_small - 8) / f0
meas tran vout_max max vout from=$&window_start to=$&tstop
meas tran vout_min min vout from=$&window_start to=$&tstop
let amp_14 = amp_small * vout_14 / ((vout_max - vout_min) / 2) * 10^(-expansion_db / 20)
let amp_low = amp_14 * 10^(-spread_db / 20)
let amp_high = amp_14 * 10^(spread_db / 20)
let gain_estimate = 20 * log10((vout_max - vout_min) / (2 * amp_small))
echo "gain_small_estimate_db = $&gain_estimate" >> power.param
set amps = ( "$&amp_low" "$&amp_high" )
destroy all

foreach amp $amps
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
  wrdata power_{$amp}.data iout v(sp) v(sn) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vsup) i(vsup) v(vss_pin) v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg)
  destroy all
end
.endc
.end
