* AM-AM of the output stage on its balun and load, against quiescent current
* the slow card (toxo 1.04) runs at 85 C and 3.0 V, every other card at 27 C and 3.3 V
.param slow = {sg13g2_hv_nmos_toxo > 1.02}
.param tc = {slow ? 85 : 27}
.param vdd = {slow ? 3.0 : 3.3}
.temp {tc}
.option method=gear reltol=1e-4
.csparam tc = {tc}
.csparam vdd = {vdd}

* paths are from the run folder, three levels below the project (build/sizing/amam)
.include ../../../build/xschem/output_stage.spice
.include ../../../spice/networks.spice
.csparam f0 = {f0}

* anti-phase gate drive from a stiff source on a common bias
Vbias b 0 0.8
Vgp gp b dc 0 sin(0 10m {f0} 0 0 0)
Vgn gn b dc 0 sin(0 10m {f0} 0 0 180)

* stage with its cascode gates at the supply, balun, drain traps and low-pass legs, then the
* output pads and bond wires into 50 ohm per leg
Vdd vdd 0 {vdd}
Xout gp gp gp gp gn gn gn gn dp dn vdd 0 output_stage
Xbal dp dn vdd balun
Xtraps dp dn 0 drain_traps
Xlegp dp pad_p 0 output_leg
Xlegn dn pad_n 0 output_leg
.include ../../../benches/output_pads.spice
Rlp rfout_p 0 50
Rln rfout_n 0 50

.control
rusage cputime
echo "amam at $&tc C, $&vdd V"
setplot new
set table = $curplot

* quiescent currents per side and gate amplitudes
compose iq values 2m 3m 3.5m 5m 6m 6.5m 7m
compose amp values 0.02 0.2 0.35 0.45 0.55 0.65 0.8 1.0 1.4
let bias = iq * 0
let pout = amp * 0
let gain = amp * 0
let isup = amp * 0
set cases = ( 0 1 2 3 4 5 6 )
set levels = ( 0 1 2 3 4 5 6 7 8 )

* 15 cycles a level, the fundamental taken over the last 5
let tstop = 15 / f0
let tfrom = 10 / f0
set tstop = "$&tstop"
set tfrom = "$&tfrom"

* gate bias for each quiescent current, on the real load
dc Vbias 0.5 1.2 0.5m
let iq_dc = -i(Vdd) / 2
foreach n $cases
  let target = {$table}.iq[$n]
  meas dc vb when iq_dc=$&target
  let {$table}.bias[$n] = vb
end

foreach n $cases
  let target = {$table}.iq[$n]
  let vb = {$table}.bias[$n]
  set target = "$&target"
  set vb = "$&vb"
  echo
  echo "iq $target per side, gate bias $vb V"

  foreach k $levels
    let a = {$table}.amp[$k]
    set a = "$&a"
    reset
    alter Vbias dc = $vb
    alter @vgp[sin] = [ 0 $a $&f0 0 0 0 ]
    alter @vgn[sin] = [ 0 $a $&f0 0 0 180 ]
    save rfout_p rfout_n vdd#branch
    tran 4p $tstop 0 4p

    let vout = v(rfout_p) - v(rfout_n)
    let wt = 2 * pi * f0 * time
    let vcos = vout * cos(wt)
    let vsin = vout * sin(wt)
    let idd = -i(Vdd)
    meas tran ci integ vcos from=$tfrom to=$tstop
    meas tran si integ vsin from=$tfrom to=$tstop
    meas tran iavg avg idd from=$tfrom to=$tstop
    let v1 = 2 * sqrt(ci^2 + si^2) / ($tstop - $tfrom)
    let p = 10 * log10(v1^2 / 200 / 1m)
    let {$table}.pout[$k] = p
    let {$table}.gain[$k] = p - 20 * log10($a)
    let {$table}.isup[$k] = iavg
    let g = p - 20 * log10($a) - {$table}.gain[0]

    * every level must start from the quiescent point
    let istart = idd[0] / 2
    if abs(istart / $target - 1) > 0.01
      echo "error: level $a V starts at $&istart A per side"
    end
    echo "  amp $a V  pout $&p dBm  gain change $&g dB  supply $&iavg A  start $&istart A"
  end

  * gain change and supply current at 14 dBm, 1 dB compression point
  setplot $table
  let rel = gain - gain[0]
  let g14 = 0
  let i14 = 0
  let p1 = 0
  let found14 = 0
  let found1 = 0
  let j = 0
  while j < length(amp) - 1
    if pout[j] < 14 & pout[j+1] >= 14 & found14 = 0
      let x = (14 - pout[j]) / (pout[j+1] - pout[j])
      let g14 = rel[j] + x * (rel[j+1] - rel[j])
      let i14 = isup[j] + x * (isup[j+1] - isup[j])
      let found14 = 1
    end
    if rel[j] > -1 & rel[j+1] <= -1 & found1 = 0
      let x = (-1 - rel[j]) / (rel[j+1] - rel[j])
      let p1 = pout[j] + x * (pout[j+1] - pout[j])
      let found1 = 1
    end
    let j = j + 1
  end
  let top = length(amp) - 1
  let ptop = pout[top]
  let gtop = rel[top]
  if found14 = 0
    echo "error: levels do not bracket 14 dBm at iq $target"
  end
  echo "iq $target at 14 dBm: gain change $&g14 dB, supply $&i14 A"
  if found1 = 1
    echo "iq $target: 1 dB compression at $&p1 dBm"
  else
    echo "iq $target: no 1 dB compression up to $&ptop dBm, where the gain change is $&gtop dB"
  end
end

rusage cputime
.endc
.end
