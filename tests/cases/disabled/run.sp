* disabled case: a driver, output stage and replica half each, and the enable inverter
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include cells.spice
.param vdd=3.3
.subckt core d1 vdd vss en
Xdrv d1 vdd vss driver
Xout d2 vdd vss output_stage
Xrep vdd vss replica
Xbias en vdd vss bias
.ends
Vsup vdd_pin 0 {vdd}
Ven en_pin 0 0
Xdut d1 vdd_pin 0 en_pin core
.control
* an instance line here is not part of the circuit
Xghost a b c d sg13_hv_nmos w=1u l=1u
op
write disabled_op.raw
.endc
.end
