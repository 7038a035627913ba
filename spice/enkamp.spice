* enkamp top level
.include spice/networks.spice

* Supply loop: the balun's tap and the output stage's sources each reach the decoupling through
* half of supply_loop_l. The 1 pH default (0.05 ohm at 3 f0) stands for the shared node that the
* core was signed off with; the power_loop bench runs the largest loop the datasheet states.
.param supply_loop_l=1p supply_decap_w=70u

.subckt enkamp_core rfin_p rfin_n rfout_p rfout_n vdd vss iref en ib0 ib1 rail_drv rail
+ stab_ap stab_bp stab_an stab_bn

* input networks, whose stability networks sit in the wrapper
Xinp rfin_p stab_ap stab_bp gdp vss input_leg
Xinn rfin_n stab_an stab_bn gdn vss input_leg

* driver and its centre-tapped Q7 load, tuned with the output-stage gates
Xdrv gdp gdn ddp ddn vcas_d vbias_d vdd vss driver
Xld ddp ddn vdd driver_load

* coupling to the output gates, bias from the rail
XCcp ddp gp cap_cmim w=57.7u l=57.7u
XCcn ddn gn cap_cmim w=57.7u l=57.7u
XRgp rail gp vss rppd w=1u l=38u b=0 m=1
XRgn rail gn vss rppd w=1u l=38u b=0 m=1

* output stage, balun, drain traps and low-pass legs
* The traps return to the output stage's own sources, so their harmonic currents stay out of the
* supply loop.
Xout gp gp gp gp gn gn gn gn dp dn vdd vss_out output_stage
Xbal dp dn vdd_tap balun
Xtraps dp dn vss_out drain_traps
Xoutp dp rfout_p vss output_leg
Xoutn dn rfout_n vss output_leg

* output pads' ESD: a diode to vdd, and the legs' shunt inductors to vss, because a diode to vss
* would clip the pin's swing below 0 V
XESDp vdd rfout_p vss diodevdd_2kv
XESDn vdd rfout_n vss diodevdd_2kv

* replica loop and bias
Xbias iref en ib0 ib1 xrep itail vbias_d vcas_d vdd vss bias
Xrep rail xrep yrep vdd en vdd vss replica
Xamp xrep yrep rail_drv itail en vdd vss opamp

* supply decoupling, 30 pF at the 70 um default, and its loop to the tap and the sources
Ltap vdd_tap vdd {supply_loop_l/2}
Lsrc vss_out vss {supply_loop_l/2}
XCd1 vdd vss cap_cmim w={supply_decap_w} l={supply_decap_w}
XCd2 vdd vss cap_cmim w={supply_decap_w} l={supply_decap_w}
XCd3 vdd vss cap_cmim w={supply_decap_w} l={supply_decap_w}
XCd4 vdd vss cap_cmim w={supply_decap_w} l={supply_decap_w}
.ends

.subckt enkamp rfin_p rfin_n rfout_p rfout_n vdd vss iref en ib0 ib1
Xcore rfin_p rfin_n rfout_p rfout_n vdd vss iref en ib0 ib1 rail rail
+ stab_ap stab_bp stab_an stab_bn enkamp_core

* Stability networks outside the core, so that sparam_nostab can join their nodes instead.
Xstabp stab_ap stab_bp vss stab
Xstabn stab_an stab_bn vss stab
.ends
