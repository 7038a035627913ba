enkamp loop op-amp open-loop gain, rail load
.param vsup=VSUP
.temp TEMP
.option method=gear reltol=1e-4
.include XS/opamp.spice
.include LOOP/stage.inc

vdd vdd 0 {vsup}
ven en 0 {vsup}
itail vdd tail 25u
vcm cm 0 {vsup - 1.15}
vin inp cm dc 0 ac 1
* inn is trimmed so the output sits at the loop's rail voltage
vos inn cm 0
xop inp inn out tail en vdd 0 opamp
xload out vdd 0 0 stand_in
* Mr and Mr2 gates on the rail
xmr d1 out 0 0 sg13_hv_nmos w=30u l=0.45u ng=6 m=1
xmr2 d2 out 0 0 sg13_hv_nmos w=30u l=0.45u ng=6 m=1
vd1 d1 0 2
vd2 d2 0 2

.control
dc vos -20m 20m 0.02m
meas dc vtrim when v(out)=0.78
alter vos dc=$&vtrim
op
print v(out) v(xop.o1) v(xop.d1) v(xop.t)
ac dec 40 1 1g
let adb = vdb(out)
let aph = 180/pi*cph(v(out))
meas ac a0 find adb at=10
meas ac gbw when adb=0
meas ac ph0 find aph when adb=0
.endc
.end
