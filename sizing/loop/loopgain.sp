enkamp loop gain, Tian injection at the op-amp output
.param vsup=VSUP
.temp TEMP
.option method=gear reltol=1e-4
.include XS/bias.spice
.include XS/opamp.spice
.include XS/replica.spice
.include LOOP/stage.inc

vdd vdd 0 {vsup}
iref vdd iref 50u
ren vdd en 1k
vib1 ib1 vdd 0
vib0 ib0 0 0
xbias iref en ib0 ib1 x tail vbd vcd vdd 0 bias
xop x y raw tail en vdd 0 opamp
vt rail raw dc 0 ac 0
it 0 raw dc 0 ac 0
xrep rail x y vdd en vdd 0 replica
xout rail vdd vbd vcd stand_in

* start the operating point on the powered branch
.nodeset v(rail)=0.8 v(x)=2.1 v(y)=2.1

.control
op
let iq = i(v.xout.vidp) + i(v.xout.vidn)
print iq v(rail) v(x) v(y)
alter vt acmag=1
alter it acmag=0
ac dec 40 10k 1g
let tv = -v(raw)/v(rail)
alter vt acmag=0
alter it acmag=1
ac dec 40 10k 1g
let ir = -i(vt)
let ti = (1 - ir)/ir
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = vdb(t)
let tph = 180/pi*cph(t)
meas ac t0 find tdb at=10k
meas ac fc when tdb=0
meas ac phc find tph when tdb=0
let pm = 180 + phc
meas ac f180 when tph=-180
meas ac g180 find tdb when tph=-180
let gm = -g180
print pm gm
wrdata loopgain.dat tdb tph
.endc
.end
