* core_composite: the placed core with the replica loop closed and the output gates on its rail
.param i_rep=0.3m

Vsup vsup 0 {vdd}
Ven en 0 {vdd}
Irep vsup xm {i_rep}
Vrep xm x 0

* ideal error amplifier in place of the op-amp: drives the gate rail until x equals y
Bamp amp 0 V = max(0, min(2.5, 0.8 + 1000*(v(x) - v(y))))
Ramp amp g 1k
Camp g 0 1n

* output drains held at the supply through a meter, driver off
Vdp vsup dp 0
Vdn vsup dn 0

Xdut g g g g g g g g dp dn vsup 0 0 vsup vsup vsup 0 vsup g x y vsup en vsup 0 core

.control
tran 10n 20u 0 10n
meas tran x_v avg v(x) from=18u to=20u
meas tran vdd_v avg v(vsup) from=18u to=20u
meas tran idle_a avg i(Vdp) from=18u to=20u
meas tran idlen_a avg i(Vdn) from=18u to=20u
let headroom_v = vdd_v - x_v
meas tran irep_a avg i(Vrep) from=18u to=20u
let mirror_ratio = (idle_a + idlen_a) / irep_a
print headroom_v mirror_ratio
.endc
.end
