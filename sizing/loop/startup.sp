enkamp loop start-up, en rises at 1 us
.param vsup=VSUP
.temp TEMP
.option method=gear reltol=1e-4
.include XS/bias.spice
.include XS/opamp.spice
.include XS/replica.spice
.include LOOP/stage.inc
.include BENCHES/nominal.spice
.csparam iout_nominal=iout_nominal

vdd vdd 0 {vsup}
iref vdd iref 50u
ven ens 0 pulse 0 {vsup} 1u 10n 10n 1 2
ren ens en 1k
vib1 ib1 vdd 0
vib0 ib0 0 0
xbias iref en ib0 ib1 x tail vbd vcd vdd 0 bias
xop x y rail tail en vdd 0 opamp
xrep rail x y vdd en vdd 0 replica
xout rail vdd vbd vcd stand_in

.control
tran 5n 20u
let iout = i(v.xout.vidp) + i(v.xout.vidn)
let off = abs(iout/iout_nominal - 1) gt 0.1
let k = length(off) - 1
while k > 0
  if off[k] = 1
    break
  end
  let k = k - 1
end
let tsettle = time[k] - 1u
print tsettle
meas tran ioff avg iout from=0.5u to=0.9u
meas tran isup_off avg i(vdd) from=0.5u to=0.9u
meas tran vrail_off avg v(rail) from=0.5u to=0.9u
meas tran vbias_d_off avg v(vbd) from=0.5u to=0.9u
meas tran vcas_d_off avg v(vcd) from=0.5u to=0.9u
meas tran iq avg iout from=18u to=20u
meas tran ipeak max iout from=1u to=20u
.endc
.end
