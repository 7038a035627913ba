* gm/Id of the driver and output-stage hv nmos
.param tc=27
.temp {tc}

Xdrv dd g 0 0 sg13_hv_nmos w=300u l=0.45u ng=60
Xout do g 0 0 sg13_hv_nmos w=600u l=0.45u ng=120
Vdd dd 0 1.2
Vdo do 0 1.2
Vg g 0 0.8

.control
rusage cputime
dc Vg 0.3 1.6 2m
let id_drv = -i(Vdd)
let id_out = -i(Vdo)
let gm_drv = deriv(id_drv)
let gm_out = deriv(id_out)
let gmid_drv = gm_drv / id_drv
let gmid_out = gm_out / id_out

* driver at 4.5 mA, output device at 3.5 mA and at the 43 mA peak
meas dc vg_drv find v(g) when id_drv=4.5m
meas dc gm_drv_q find gm_drv when id_drv=4.5m
meas dc gmid_drv_q find gmid_drv when id_drv=4.5m
meas dc vg_out find v(g) when id_out=3.5m
meas dc gm_out_q find gm_out when id_out=3.5m
meas dc gmid_out_q find gmid_out when id_out=3.5m
meas dc vg_out_pk find v(g) when id_out=43m
meas dc gm_out_pk find gm_out when id_out=43m
meas dc vg_out_1m find v(g) when id_out=1m
meas dc vg_out_7m find v(g) when id_out=7m
meas dc gm_out_7m find gm_out when id_out=7m
meas dc vg_out_20m find v(g) when id_out=20m
meas dc gm_out_20m find gm_out when id_out=20m
meas dc gmmax_out max gm_out
wrdata gm_id.dat id_drv gm_drv gmid_drv id_out gm_out gmid_out
rusage cputime
.endc
.end
