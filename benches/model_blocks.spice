* model blocks: input network and driver, its Q7 tank loaded by the biased output stage on its
* balun, drain traps, output legs, pads and 100 ohm load; no replica loop, bias cell or op-amp
.include spice/enkamp.spice
.include benches/nominal.spice
.param f0=2.44g
.param i_driver_ref=50u
.csparam iout_nominal=iout_nominal

Vsup vdd 0 {vdd}

* anti-phase drive from 50 ohm per leg, amplitude set per level
Vinp sp 0 dc 0 sin(0 10m {f0} 0 0 0)
Vinn sn 0 dc 0 sin(0 10m {f0} 0 0 180)
Rsp sp rfin_p 50
Rsn sn rfin_n 50

* input legs with their stability networks
Xinp rfin_p stab_ap stab_bp gdp 0 input_leg
Xinn rfin_n stab_an stab_bn gdn 0 input_leg
Xstabp stab_ap stab_bp 0 stab
Xstabn stab_an stab_bn 0 stab

* driver bias as the bias cell makes it: 50 uA into a 5u/0.45u diode, cascode gate at 66/105 of vdd
Idrv vdd vbias_d {i_driver_ref}
XMd vbias_d vbias_d 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 m=1
Vcas vcas_d 0 {vdd*66/105}

Xdrv gdp gdn ddp ddn vcas_d vbias_d vdd 0 driver
Xld ddp ddn vdd driver_load
* the core's own coupling, segment switches and trims, at the top step with en high
Xcpl ddp ddn gp gp1 gp2 gp3 gn gn1 gn2 gn3 rail vdd vdd vdd vdd 0 output_coupling

* The rail comes from a servo on the output-stage current in place of the replica loop. Its
* 1 s time constant holds the rail at its idle value through every 8 ns burst, and its 1 kohm
* carries the segment switches' pull-downs with a few mV of drop.
Bservo servo 0 V = max(0.2, min(2.0, 0.85 + 2000*(iout_nominal - i(Vsense))))
Rservo servo rail 1k
Cservo rail 0 1m

Xout gp gp1 gp2 gp3 gn gn1 gn2 gn3 dp dn vdd 0 output_stage
Vsense vdd tap 0
Xbal dp dn tap balun
Xtraps dp dn 0 drain_traps
Xoutp dp pad_p 0 output_leg
Xoutn dn pad_n 0 output_leg
XESDp vdd pad_p 0 diodevdd_2kv
XESDn vdd pad_n 0 diodevdd_2kv
.include benches/output_pads.spice
Rlp rfout_p 0 50
Rln rfout_n 0 50
