enkamp loop quiescent, supply ramp with en tied high
.param vsup=VSUP
.temp TEMP
.option method=gear reltol=1e-4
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
* block supplies, for the current ledger
vmb vdd vddb 0
vmo vdd vddo 0
vmr vdd vddr 0

xbias iref en ib0 ib1 irep tail vbd vcd vddb 0 bias
vmrep irep x 0
vmtail tail tailo 0
xop x y rail tailo en vddo 0 opamp
xrep rail x y vdd en vddr 0 replica
xout rail vdd vbd vcd stand_in

.control
tran 5n 20u
let iout = i(v.xout.vidp) + i(v.xout.vidn)
meas tran iq avg iout from=18u to=20u
meas tran irep avg i(vmrep) from=18u to=20u
meas tran itail avg i(vmtail) from=18u to=20u
meas tran isup avg i(vdd) from=18u to=20u
meas tran iblk_bias avg i(vmb) from=18u to=20u
meas tran iblk_opamp avg i(vmo) from=18u to=20u
meas tran iblk_replica avg i(vmr) from=18u to=20u
meas tran vx avg v(x) from=18u to=20u
meas tran vy avg v(y) from=18u to=20u
meas tran vrail avg v(rail) from=18u to=20u
meas tran vbias_d avg v(vbd) from=18u to=20u
meas tran vcas_d avg v(vcd) from=18u to=20u
let err = (iq/iout_nominal - 1)*100
print err
.endc
.end
