* sparam: mixed-mode S-parameters and mu from four 50 ohm ports
.include spice/enkamp.spice
.include benches/nominal.spice
.param en_start=0
.include benches/fixture.spice

Xdut rfin_p rfin_n pad_p pad_n vdd_pin vss_pin iref en_pin ib0 ib1 pc0 pc1 pc2 enkamp
.include benches/output_pads.spice

.include benches/sparam_run.spice
.end
