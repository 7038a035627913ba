* core: driver, output_stage and replica as placed together by layout/core.py
.include ../build/xschem/driver.spice
.include ../build/xschem/output_stage.spice
.include ../build/xschem/replica.spice

.subckt core gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 dp dn vcas_out inp inn outp outn vcas_drv vbias
+ vdd_drv g x y vcas_rep en vdd_rep vss
Xout gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 dp dn vcas_out vss output_stage
Xdrv inp inn outp outn vcas_drv vbias vdd_drv vss driver
Xrep g x y vcas_rep en vdd_rep vss replica
.ends
