* disabled: en held low, no drive, supply current and every node voltage for the stress check
.include spice/enkamp.spice
.include benches/nominal.spice
.param en_start=-1
.include benches/fixture.spice

Rsp rfin_p 0 50
Rsn rfin_n 0 50
Rlp rfout_p 0 50
Rln rfout_n 0 50
Xdut rfin_p rfin_n pad_p pad_n vdd_pin vss_pin iref en_pin ib0 ib1 pc0 pc1 pc2 enkamp
.include benches/output_pads.spice

.control
set filetype=ascii
op
write disabled_op.raw

* Only the two supply bond wires are counted, so the bench's reference source, which feeds
* iref from vsup and not through vdd_pin, is left out.
save i(lw1) i(lw2)
tran 10n 5u
let idd = i(lw1) + i(lw2)
meas tran idd_avg avg idd from=4u to=5u
let idd_na = idd_avg * 1e9
print idd_na
.endc
.end
