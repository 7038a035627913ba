enkamp loop quiescent with mismatch, seed SEED
.param vsup=VSUP
.temp TEMP
.option method=gear reltol=1e-4 seed=SEED
.lib MODELS/cornerMOShv.lib mos_tt_mismatch
.lib MODELS/cornerRES.lib res_typ
.lib MODELS/cornerCAP.lib cap_typ
.include XS/bias.spice
.include XS/opamp.spice
.include XS/replica.spice
.include LOOP/stage.inc
.include BENCHES/nominal.spice
.csparam iout_nominal=iout_nominal

vdd vdd 0 pwl 0 0 1u {vsup}
iref vdd iref 50u
ren vdd en 1k
vib1 ib1 vdd 0
vib0 ib0 0 0
xbias iref en ib0 ib1 irep tail vbd vcd vdd 0 bias
vmrep irep x 0
vmtail tail tailo 0
xop x y rail tailo en vdd 0 opamp
xrep rail x y vdd en vdd 0 replica
xout rail vdd vbd vcd stand_in

.control
rusage cputime
tran 5n 20u
let iout = i(v.xout.vidp) + i(v.xout.vidn)
meas tran iq avg iout from=18u to=20u
meas tran irep avg i(vmrep) from=18u to=20u
meas tran itail avg i(vmtail) from=18u to=20u
meas tran isup avg i(vdd) from=18u to=20u
meas tran vx avg v(x) from=18u to=20u
meas tran vy avg v(y) from=18u to=20u
meas tran vrail avg v(rail) from=18u to=20u
meas tran vbias_d avg v(vbd) from=18u to=20u
meas tran vcas_d avg v(vcd) from=18u to=20u
let dxyv = v(x) - v(y)
meas tran dxy avg dxyv from=18u to=20u
let err = (iq/iout_nominal - 1)*100
print err
rusage cputime
.endc
.end
