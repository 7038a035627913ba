* core_replica: replica alone, headroom left for the i_rep source with the loop closed
.param i_rep=0.3m

Vsup vsup 0 {vdd}
Ven en 0 {vdd}
Irep vsup x {i_rep}

* ideal error amplifier in place of the op-amp: drives the gate rail until x equals y
Bamp amp 0 V = max(0, min(2.5, 0.8 + 1000*(v(x) - v(y))))
Ramp amp g 1k
Camp g 0 1n

Xdut g x y vsup en vsup 0 replica

.control
tran 10n 20u 0 10n
meas tran x_v avg v(x) from=18u to=20u
meas tran y_v avg v(y) from=18u to=20u
meas tran rail_v avg v(g) from=18u to=20u
meas tran vdd_v avg v(vsup) from=18u to=20u
let headroom_v = vdd_v - x_v
print headroom_v rail_v x_v y_v
.endc
.end
