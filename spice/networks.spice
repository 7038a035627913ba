* Lumped Q7 networks around the drawn core, f0 = 2.44 GHz

.param f0 = 2.44g twopi = 6.283185307
.param balun_l = 2.1n balun_k = 0.8
* each half carries (1+k) of the Q7 loss, so the complete winding has a differential Q of 7
.param balun_rw = {twopi*f0*balun_l*(1+balun_k)/7}
* 2.15 nH since the output stage was split (2.33 nH before): the segment trims' off switches load
* the driver drains, and at the top step the tank peaked 60 MHz low without this
.param driver_l = 2.15n driver_k = 0.8
.param driver_rw = {twopi*f0*driver_l*(1+driver_k)/7}

.subckt l_q7 a b l=1n
L1 a n {l}
R1 n b {twopi*f0*l/7}
.ends

.subckt c_q7 a b c=1p
C1 a n {c}
R1 n b {1/(7*twopi*f0*c)}
.ends

* centre-tapped output winding, tap to VDD; the series resistors sense the output-stage current
.subckt balun dp dn tap
Rp tap np {balun_rw}
Lp dp np {balun_l}
Rn tap nn {balun_rw}
Ln nn dn {balun_l}
K1 Lp Ln {balun_k}
.ends

* centre-tapped driver load, tap on the decoupled VDD
* The common mode sees only L (1-k) and the winding loss, which keeps its gain well below 0 dB.
.subckt driver_load dp dn tap
Rp tap np {driver_rw}
Lp dp np {driver_l}
Rn tap nn {driver_rw}
Ln nn dn {driver_l}
K1 Lp Ln {driver_k}
.ends

* input leg: port-side 1.5k to ground, DC block, then the series L up to the driver gate
.subckt input_leg pin stab_a stab_b gate vss
XRport pin vss vss rppd w=1u l=5.5u b=0 m=1
Xblock pin stab_a c_q7 c=10p
Xmatch stab_b gate l_q7 l=6.8n
.ends

* output leg: a parallel LC resonant at 2f0 in series, then the DC block
* At f0 the blocker is about 1.6 nH, which with the bond wire steps the 50 ohm load up to the drain.
* At 2f0 it keeps both the differential and the common-mode harmonic from the load, and above 2f0
* its capacitor carries the leg's current, so 5 ohm (rsil) in series damps the legs there. That
* lifts mu_cc at 10 GHz from 1.05 to 1.18 at tt for 0.05 dB in band.
.subckt output_leg drain pin vss
Xblock_l drain block l_q7 l=1.22n
XCblock drain blockr cap_cmim w=24.1u l=24.1u
XRblock blockr block vss rsil w=6u l=3u b=0 m=1
XCdc block pin cap_cmim w=73u l=73u
Xshunt pin vss shunt_inductor
.ends

* drain traps: a series trap at 3f0 on each drain, and a common-mode trap at 2f0 across both
* The common-mode trap's capacitors meet at a node that the differential signal holds at ground,
* so only the common mode flows in its inductor. At f0 all four capacitors tune the drains with the
* balun, in place of the capacitance that the low-pass legs no longer give. They are 10 % above the
* values that give the drains the signed-off load at tt, which returns 0.2 dB of gain at ff_hot,
* where the MIMs are 10 % low.
.subckt drain_traps dp dn vss
Xtrap3p dp t3p l_q7 l=0.645n
XCtrap3p t3p vss cap_cmim w=21.98u l=21.98u
Xtrap3n dn t3n l_q7 l=0.645n
XCtrap3n t3n vss cap_cmim w=21.98u l=21.98u
XCcmp dp cm cap_cmim w=19.1u l=19.1u
XCcmn dn cm cap_cmim w=19.1u l=19.1u
Xtrapcm cm vss l_q7 l=0.963n
.ends

* shunt spiral at each output pin, 10 nH on TopMetal2 (about 6 turns of 8 um, 250 um across)
* It holds the pin at 0 V DC and is the pin's discharge path to vss. Its 5 ohm of winding is what
* the output port sees at low frequency, so it also sets mu there (about 1.23). Rq gives Q 7 at f0
* and Cself a self-resonance near 7 GHz.
.subckt shunt_inductor pin vss
Rdc pin n 5
L1 n vss 10n
Rq n vss 1396
Cself pin vss 50f
.ends
