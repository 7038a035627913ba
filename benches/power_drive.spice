* drive and load of the power benches: anti-phase 50 ohm sources, 50 ohm per output leg
.include benches/power_dut.spice

* anti-phase drive from 50 ohm per leg, amplitude set per level
Vinp sp 0 dc 0 sin(0 10m {f0} 0 0 0)
Vinn sn 0 dc 0 sin(0 10m {f0} 0 0 180)
