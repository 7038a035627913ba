* code_change: the segment pins switched from the top step to code 0 and back on a continuous wave
.include benches/power_drive.spice

* All three pins follow one driver through 10 ohm against the fixture's 1 kohm pull-ups (code 3),
* so they sit at 0.99 of vdd high and 36 mV low. Edges of 1 ns, the speed of a logic driver.
.param t_down={150/f0} t_up={1350/f0} t_stop={2550/f0} t_edge=1n
Vcode code 0 pwl(0 {vdd} {t_down} {vdd} {t_down+t_edge} 0 {t_up} 0 {t_up+t_edge} {vdd})
Rcode0 code pc0 10
Rcode1 code pc1 10
Rcode2 code pc2 10

.param cw_expansion_db=0.2
.csparam t_down=t_down
.csparam t_up=t_up
.csparam t_stop=t_stop
.csparam cw_expansion_db=cw_expansion_db

.control
set wr_singlescale
set wr_vecnames
optran 0 0 0 10n 2u 0

* The drive for 14 dBm at code 3, from its small-signal gain as in the steps bench. These 20
* cycles end long before the pins move.
let amp_small = 0.014142
let cycles_small = 20
let vout_14 = 2.2415
let expansion_db = cw_expansion_db
echo "f0 = $&f0" > code_change.param
echo "t_down = $&t_down" >> code_change.param
echo "t_up = $&t_up" >> code_change.param
echo "iout_nominal = $&iout_nominal" >> code_change.param

reset
alter @vinp[sin] = [ 0 $&amp_small $&f0 0 0 0 ]
alter @vinn[sin] = [ 0 $&amp_small $&f0 0 0 180 ]
let tstop = cycles_small / f0
tran 4p $&tstop 0 4p
let vout = v(rfout_p) - v(rfout_n)
let window_start = (cycles_small - 8) / f0
meas tran vout_max max vout from=$&window_start to=$&tstop
meas tran vout_min min vout from=$&window_start to=$&tstop
let amp_14 = amp_small * vout_14 / ((vout_max - vout_min) / 2) * 10^(-expansion_db / 20)
set amp = "$&amp_14"
echo "amp = $&amp_14" >> code_change.param
destroy all

* the code change, with the nodes of every device that an off segment stresses
reset
alter @vinp[sin] = [ 0 $amp $&f0 0 0 0 ]
alter @vinn[sin] = [ 0 $amp $&f0 0 0 180 ]
save v(rfout_p) v(rfout_n) v(vdd_pin) v(xdut.xcore.xbal.np) v(xdut.xcore.xbal.nn) v(code)
save v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg)
save v(xdut.xcore.gp) v(xdut.xcore.gp1) v(xdut.xcore.gp2) v(xdut.xcore.gp3)
save v(xdut.xcore.gn) v(xdut.xcore.gn1) v(xdut.xcore.gn2) v(xdut.xcore.gn3)
tran 4p $&t_stop 0 4p
let iout = (2*v(vdd_pin) - v(xdut.xcore.xbal.np) - v(xdut.xcore.xbal.nn)) / balun_rw
wrdata code_change.data iout v(code) v(rfout_p) v(rfout_n) v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.xout.mp) v(xdut.xcore.xout.mn) v(xdut.xcore.xout.cg) v(xdut.xcore.gp) v(xdut.xcore.gp1) v(xdut.xcore.gp2) v(xdut.xcore.gp3) v(xdut.xcore.gn) v(xdut.xcore.gn1) v(xdut.xcore.gn2) v(xdut.xcore.gn3)
destroy all
echo "done = 1" >> code_change.param
.endc
.end
