* power: drive sweep at 2.44 GHz for compression, PAE, Psat, branch currents and device stress
.include benches/power_drive.spice
.csparam driver_rw=driver_rw

.control
set wr_singlescale
set wr_vecnames

* Newton and both stepping methods fail on the replica loop (see the failure notes), so the
* operating point goes straight to ngspice's transient one, in 10 ns steps over 2 us. Its default
* 100 ns steps stalled on the ESD diodes with the decoupling left out.
optran 0 0 0 10n 2u 0

* open-circuit volts per leg, sqrt(200 * 1e-3 * 10^(P/10)) for P dBm available:
* -30 (small signal), -19 to -9 in 2.5 dB steps, 0 (near saturation)
* 14 dBm out needs about -17 dBm at ff_cold and -10.6 dBm at ss_hot, so the middle five bracket
* it with about 2 dB to spare below and 1.5 dB above.
set amps = ( 0.014142 0.050178 0.066914 0.089231 0.118991 0.158677 0.447214 )

* The tanks settle by cycle 12 and the post script reads cycles 12 to 20. The output-stage
* gate bias and the rail take a few hundred cycles more to recover from the drive's onset, so
* these levels read a burst; power_cw reads the continuous wave at ff_hot.
let ncyc = 20
let tstop = ncyc / f0

echo "f0 = $&f0" > power.param
echo "cycles = $&ncyc" >> power.param
echo "levels = $#amps" >> power.param
echo "iout_nominal = $&iout_nominal" >> power.param

* reset before the alter, so that every level starts from the same bias point
foreach amp $amps
  reset
  alter @vinp[sin] = [ 0 $amp $&f0 0 0 0 ]
  alter @vinn[sin] = [ 0 $amp $&f0 0 0 180 ]
  save v(sp) v(sn) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vsup) i(vsup)
  save v(vdd_pin) v(vss_pin) v(xdut.xcore.xbal.np) v(xdut.xcore.xbal.nn)
  save v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.gp) v(xdut.xcore.gn)
  save v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg)
  save v(xdut.xcore.xld.np) v(xdut.xcore.xld.nn) v(xdut.xcore.ddp) v(xdut.xcore.ddn)
  save v(xdut.xcore.gdp) v(xdut.xcore.gdn) v(xdut.xcore.vcas_d) v(xdut.xcore.xdrv.sp) v(xdut.xcore.xdrv.sn)
  tran 4p $&tstop 0 4p

  * output-stage and driver currents from their windings' drops, the first row at the level's
  * starting idle current
  let iout = (2*v(vdd_pin) - v(xdut.xcore.xbal.np) - v(xdut.xcore.xbal.nn)) / balun_rw
  let idrv = (2*v(vdd_pin) - v(xdut.xcore.xld.np) - v(xdut.xcore.xld.nn)) / driver_rw
  wrdata power_{$amp}.data iout idrv v(sp) v(sn) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vsup) i(vsup) v(vss_pin) v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg) v(xdut.xcore.ddp) v(xdut.xcore.ddn) v(xdut.xcore.gdp) v(xdut.xcore.gdn) v(xdut.xcore.vcas_d) v(xdut.xcore.xdrv.sp) v(xdut.xcore.xdrv.sn)
  destroy all
end
.endc
.end
