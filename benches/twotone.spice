* two-tone drive of the power benches: each 50 ohm leg carries two equal tones at f0 -+ spacing/2,
* in anti-phase between the legs; amplitude (per tone, per leg) and spacing set by the run
.include benches/power_dut.spice
.param tone_amp=10m spacing=20meg
.param f_low={f0 - spacing/2} f_high={f0 + spacing/2}

Vinp1 sp mp dc 0 sin(0 {tone_amp} {f_low} 0 0 0)
Vinp2 mp 0 dc 0 sin(0 {tone_amp} {f_high} 0 0 0)
Vinn1 sn mn dc 0 sin(0 {tone_amp} {f_low} 0 0 180)
Vinn2 mn 0 dc 0 sin(0 {tone_amp} {f_high} 0 0 180)
