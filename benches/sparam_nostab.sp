* sparam_nostab: sparam with the input stability networks left out
.include spice/enkamp.spice
.include benches/nominal.spice
.param en_start=0
.include benches/fixture.spice

* the wrapper with each leg's stability nodes joined, so probe paths match the sparam bench
.subckt enkamp_nostab rfin_p rfin_n rfout_p rfout_n vdd vss iref en ib0 ib1 pc0 pc1 pc2
Xcore rfin_p rfin_n rfout_p rfout_n vdd vss iref en ib0 ib1 pc0 pc1 pc2 rail rail
+ stab_p stab_p stab_n stab_n enkamp_core
.ends

Xdut rfin_p rfin_n pad_p pad_n vdd_pin vss_pin iref en_pin ib0 ib1 pc0 pc1 pc2 enkamp_nostab
.include benches/output_pads.spice

.include benches/sparam_run.spice
.end
