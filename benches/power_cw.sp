* power_cw: continuous wave at 2.44 GHz around 14 dBm out, for PAE and compression
.include benches/power_drive.spice

.control
set wr_singlescale
set wr_vecnames

* -30 dBm available (small signal), then -13.5 and -10.5 dBm, which bracket 14 dBm out at
* ff_hot (-11.9 dBm on the schematic) with room for 2 dB less gain after extraction
set amps = ( 0.014142 0.094530 0.133521 )

* The drive's onset pulls the output gates and the rail down by 10 to 15 mV. They come back
* through R_g and the replica loop, and the supply current at 14 dBm settles within 0.2 mA
* after 300 cycles (ff_hot, 300-cycle run), so the two levels near 14 dBm run that long.
set ncycles = ( 20 300 300 )

echo "f0 = $&f0" > power.param
echo "cycles = 20" >> power.param
echo "levels = $#amps" >> power.param
echo "iout_nominal = $&iout_nominal" >> power.param

set index = 0
foreach amp $amps
  reset
  let next = $index + 1
  set index = "$&next"
  alter @vinp[sin] = [ 0 $amp $&f0 0 0 0 ]
  alter @vinn[sin] = [ 0 $amp $&f0 0 0 180 ]
  save v(sp) v(sn) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vsup) i(vsup)
  save v(vdd_pin) v(vss_pin) v(xdut.xcore.xbal.np) v(xdut.xcore.xbal.nn)
  save v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.gp) v(xdut.xcore.gn)
  save v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg)
  let tstop = $ncycles[$index] / f0
  tran 4p $&tstop 0 4p

  let iout = (2*v(vdd_pin) - v(xdut.xcore.xbal.np) - v(xdut.xcore.xbal.nn)) / balun_rw
  wrdata power_{$amp}.data iout v(sp) v(sn) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vsup) i(vsup) v(vss_pin) v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg)
  destroy all
end
.endc
.end
