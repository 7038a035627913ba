enkamp loop bias codes, ib1:ib0 = 00 01 10 11
.param vsup=VSUP
.temp TEMP
.option method=gear reltol=1e-4
.include XS/bias.spice
.include XS/opamp.spice
.include XS/replica.spice
.include LOOP/stage.inc

vdd vdd 0 pwl 0 0 1u {vsup}
iref vdd iref 50u
ren vdd en 1k
vib1 ib1 0 0
vib0 ib0 0 0
xbias iref en ib0 ib1 irep tail vbd vcd vdd 0 bias
vmrep irep x 0
xop x y rail tail en vdd 0 opamp
xrep rail x y vdd en vdd 0 replica
xout rail vdd vbd vcd stand_in

.control
foreach code 00 01 10 11
  if $code = 01
    alter vib0 dc=VSUP
  end
  if $code = 10
    alter vib0 dc=0
    alter vib1 dc=VSUP
  end
  if $code = 11
    alter vib0 dc=VSUP
  end
  tran 5n 20u
  let iout = i(v.xout.vidp) + i(v.xout.vidn)
  meas tran iq avg iout from=18u to=20u
  meas tran irep avg i(vmrep) from=18u to=20u
  echo "code $code irep $&irep iq $&iq"
end
.endc
.end
