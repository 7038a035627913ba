* the amplifier in the power benches' fixture with 50 ohm per output leg, for a drive into
* rfin_p and rfin_n from 50 ohm per leg (sp and sn behind Rsp and Rsn)
.include spice/enkamp.spice
.include benches/nominal.spice
.param en_start=0
.include benches/fixture.spice
.param f0=2.44g
.csparam f0=f0
.csparam balun_rw=balun_rw
.csparam iout_nominal=iout_nominal

Rsp sp rfin_p 50
Rsn sn rfin_n 50
Rlp rfout_p 0 50
Rln rfout_n 0 50
Xdut rfin_p rfin_n pad_p pad_n vdd_pin vss_pin iref en_pin ib0 ib1 pc0 pc1 pc2 enkamp
.include benches/output_pads.spice

* The whole circuit's operating point can miss the replica loop's state at ss_cold. A hint at the
* gate rail's working value lets every level's operating point converge.
.nodeset v(xdut.rail)=0.85
