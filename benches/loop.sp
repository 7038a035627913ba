* loop: replica loop gain by Tian's probe in the gate rail
.include spice/enkamp.spice
.include benches/nominal.spice
.param en_start=0
.include benches/fixture.spice
.csparam balun_rw=balun_rw
.csparam iout_nominal=iout_nominal

Rsp rfin_p 0 50
Rsn rfin_n 0 50
Rlp rfout_p 0 50
Rln rfout_n 0 50
Xdut rfin_p rfin_n pad_p pad_n vdd_pin vss_pin iref en_pin ib0 ib1 pc0 pc1 pc2 rail_drv rail
+ stab_ap stab_bp stab_an stab_bn enkamp_core
.include benches/output_pads.spice
Xstabp stab_ap stab_bp vss_pin stab
Xstabn stab_an stab_bn vss_pin stab

* probe: 0 V from the rail (+) to the op-amp output, 0 A pushed into the rail
Vprobe rail rail_drv dc 0 ac 1
Iprobe 0 rail dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(rail) v(rail_drv) vprobe#branch v(vdd_pin) v(xdut.xbal.np) v(xdut.xbal.nn)

* bias point the AC runs start from
op
let iout = (2*v(vdd_pin) - v(xdut.xbal.np) - v(xdut.xbal.nn)) / balun_rw
let inom = iout*0 + iout_nominal
wrdata loop_op.data iout inom

* voltage injection
ac dec 20 1 10g
wrdata loop_voltage.data v(rail) v(rail_drv)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 10g
wrdata loop_current.data vprobe#branch
.endc
.end
