* enkamp top level
.include spice/networks.spice

* Supply loop: the balun's tap and the output stage's sources each reach the decoupling through
* half of supply_loop_l. The 1 pH default (0.05 ohm at 3 f0) stands for the shared node that the
* core was signed off with; the power_loop bench runs the largest loop the datasheet states.
.param supply_loop_l=1p supply_decap_w=70u

* tank trims of segments 1 to 3, MIM side and switch width, about 20 fF per cell
.param trim_side1=5.15u trim_side2=7.3u trim_side3=8.9u
.param trim_switch_w1=16u trim_switch_w2=32u trim_switch_w3=48u

* One segment's switch, on while pin is high. Every gate here is fed from 0.85 of the pin or from a
* divider on en, so no device sees the whole supply at 3.6 V, enabled or not.
.subckt segment_switch rail seg_rail ddp ddn pin en trim_gate vss side=8u w=10u
XRbt pin bias vss rhigh w=0.5u l=75u b=0 m=1
XRbb bias vss vss rhigh w=0.5u l=425u b=0 m=1

* bias resistors' rail end, where no RF flows
XMs seg_rail bias rail vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XRd seg_rail vss vss rhigh w=0.5u l=500u b=0 m=1

* Off, Md takes the gates to vss within about 50 ns. The rhigh pull-down alone took several us,
* too slow for a code change and for the transient operating point at ss_cold. Md's gate comes from
* a resistor-loaded inverter whose high level is half of en, so that Mi never holds the supply.
XRi1 en inv vss rhigh w=0.5u l=500u b=0 m=1
XRi2 inv vss vss rhigh w=0.5u l=500u b=0 m=1
XMi inv bias vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMd seg_rail inv vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* Tank trim, on while the segment is off. The switch has no ground, so its source and drain rest
* at the bias node: a high pin holds it off with 0.75 to 0.9 V to spare, a low pin leaves it on
* with 1.8 to 2.16 V from 0.6 of en.
XCtp ddp tp cap_cmim w={side} l={side}
XCtn ddn tn cap_cmim w={side} l={side}
XMt tp trim_gate tn vss sg13_hv_nmos w={w} l=0.45u ng=1 m=1
XRtp bias tp vss rhigh w=0.5u l=100u b=0 m=1
XRtn bias tn vss rhigh w=0.5u l=100u b=0 m=1
.ends

.subckt output_coupling ddp ddn gp gp1 gp2 gp3 gn gn1 gn2 gn3 rail pc0 pc1 pc2 en vss
* Coupling to the output gates, a capacitor and a bias resistor for each segment of 8, 2, 4 and 6
* cells. Each capacitor is the segment's share of the 57.7 um square, and each resistor keeps the
* segment's share of the 9.9 kohm that served all 20 (24.8 kohm for 8 cells). Segment 0 is always on;
* pc0, pc1 and pc2 turn on segments 1 to 3.
* The resistors are rhigh, not rppd: in rppd they came to 680 um a side, whose body capacitance
* pulled the driver tank 40 MHz low and cost 0.7 dB of S21 at tt.
XCcp0 ddp gp cap_cmim w=36.49u l=36.49u
XCcn0 ddn gn cap_cmim w=36.49u l=36.49u
XCcp1 ddp gp1 cap_cmim w=18.25u l=18.25u
XCcn1 ddn gn1 cap_cmim w=18.25u l=18.25u
XCcp2 ddp gp2 cap_cmim w=25.8u l=25.8u
XCcn2 ddn gn2 cap_cmim w=25.8u l=25.8u
XCcp3 ddp gp3 cap_cmim w=31.6u l=31.6u
XCcn3 ddn gn3 cap_cmim w=31.6u l=31.6u
XRgp0 rail gp vss rhigh w=0.5u l=8.31u b=0 m=1
XRgn0 rail gn vss rhigh w=0.5u l=8.31u b=0 m=1
XRgp1 rail1 gp1 vss rhigh w=0.5u l=33.1u b=0 m=1
XRgn1 rail1 gn1 vss rhigh w=0.5u l=33.1u b=0 m=1
XRgp2 rail2 gp2 vss rhigh w=0.5u l=16.6u b=0 m=1
XRgn2 rail2 gn2 vss rhigh w=0.5u l=16.6u b=0 m=1
XRgp3 rail3 gp3 vss rhigh w=0.5u l=11.1u b=0 m=1
XRgn3 rail3 gn3 vss rhigh w=0.5u l=11.1u b=0 m=1

* Segment switches and tank trims. An off segment's gates have less capacitance than on ones, so
* without a trim the driver tank would move up by 140 to 335 MHz; each trim is about 20 fF a cell.
* The trims' gate divider (0.6 of en) hangs from en, not vdd, so that it draws nothing while the
* part is off.
XRtg1 en trim_gate vss rhigh w=0.5u l=400u b=0 m=1
XRtg2 trim_gate vss vss rhigh w=0.5u l=600u b=0 m=1
Xseg1 rail rail1 ddp ddn pc0 en trim_gate vss segment_switch side={trim_side1} w={trim_switch_w1}
Xseg2 rail rail2 ddp ddn pc1 en trim_gate vss segment_switch side={trim_side2} w={trim_switch_w2}
Xseg3 rail rail3 ddp ddn pc2 en trim_gate vss segment_switch side={trim_side3} w={trim_switch_w3}
.ends

.subckt enkamp_core rfin_p rfin_n rfout_p rfout_n vdd vss iref en ib0 ib1 pc0 pc1 pc2 rail_drv rail
+ stab_ap stab_bp stab_an stab_bn

* input networks, whose stability networks sit in the wrapper
Xinp rfin_p stab_ap stab_bp gdp vss input_leg
Xinn rfin_n stab_an stab_bn gdn vss input_leg

* driver and its centre-tapped Q7 load, tuned with the output-stage gates
Xdrv gdp gdn ddp ddn vcas_d vbias_d vdd vss driver
Xld ddp ddn vdd driver_load

* coupling to the output-stage segments, their bias and tank trims
Xcpl ddp ddn gp gp1 gp2 gp3 gn gn1 gn2 gn3 rail pc0 pc1 pc2 en vss output_coupling

* output stage, balun, drain traps and low-pass legs
* The traps return to the output stage's own sources, so their harmonic currents stay out of the
* supply loop.
Xout gp gp1 gp2 gp3 gn gn1 gn2 gn3 dp dn vdd vss_out output_stage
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

.subckt enkamp rfin_p rfin_n rfout_p rfout_n vdd vss iref en ib0 ib1 pc0 pc1 pc2
Xcore rfin_p rfin_n rfout_p rfout_n vdd vss iref en ib0 ib1 pc0 pc1 pc2 rail rail
+ stab_ap stab_bp stab_an stab_bn enkamp_core

* Stability networks outside the core, so that sparam_nostab can join their nodes instead.
Xstabp stab_ap stab_bp vss stab
Xstabn stab_an stab_bn vss stab
.ends
