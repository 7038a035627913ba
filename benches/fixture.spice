* bench fixture: supply and ground bond wires, enable, reference current, bias code
* set en_start before including: 0 holds en high from the start, a time raises it then,
* and a negative value holds en low for the whole run
Vsup vsup 0 {vdd}
Lw1 vsup w1 1n
Rw1 w1 vdd_pin 0.1
Lw2 vsup w2 1n
Rw2 w2 vdd_pin 0.1
Lg1 0 g1 1n
Rg1 g1 vss_pin 0.1
Lg2 0 g2 1n
Rg2 g2 vss_pin 0.1
Lg3 0 g3 1n
Rg3 g3 vss_pin 0.1
Lg4 0 g4 1n
Rg4 g4 vss_pin 0.1
Ven en_src 0 pwl(0 {en_start != 0 ? 0 : vdd} {max(en_start, 1n)} {en_start != 0 ? 0 : vdd} {max(en_start, 1n) + 10n} {en_start < 0 ? 0 : vdd})
Ren en_src en_pin 1k
Iref vsup iref 50u

* bias code pins through 1 kohm to vdd or vss, from code_ib1 and code_ib0 (benches/nominal.spice)
* Any other value leaves a device with no model, so the run stops.
.if (code_ib1 == 1)
Rib1 vsup ib1 1k
.elseif (code_ib1 == 0)
Rib1 ib1 0 1k
.else
Dcode ib1 0 code_ib1_must_be_0_or_1
.endif
.if (code_ib0 == 1)
Rib0 vsup ib0 1k
.elseif (code_ib0 == 0)
Rib0 ib0 0 1k
.else
Dcode ib0 0 code_ib0_must_be_0_or_1
.endif

* segment pins, thermometer from code_pc (benches/nominal.spice): code N turns on the first N of
* pc0, pc1 and pc2
.if (code_pc == 3)
Rpc0 vsup pc0 1k
Rpc1 vsup pc1 1k
Rpc2 vsup pc2 1k
.elseif (code_pc == 2)
Rpc0 vsup pc0 1k
Rpc1 vsup pc1 1k
Rpc2 pc2 0 1k
.elseif (code_pc == 1)
Rpc0 vsup pc0 1k
Rpc1 pc1 0 1k
Rpc2 pc2 0 1k
.elseif (code_pc == 0)
Rpc0 pc0 0 1k
Rpc1 pc1 0 1k
Rpc2 pc2 0 1k
.else
Dcode pc0 0 code_pc_must_be_0_to_3
.endif
