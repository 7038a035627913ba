* Lumped Q7 networks around the drawn core, f0 = 2.44 GHz

.param f0 = 2.44g twopi = 6.283185307
.param balun_l = 2.1n balun_k = 0.8
* each half carries (1+k) of the Q7 loss, so the complete winding has a differential Q of 7
.param balun_rw = {twopi*f0*balun_l*(1+balun_k)/7}
.param driver_l = 2.33n driver_k = 0.8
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

* output leg: series C of the L-match doubles as the DC block
.subckt output_leg drain pin vss
Xmatch drain pin c_q7 c=1.84p
XRport pin vss vss rppd w=1u l=5.5u b=0 m=1
* About 650 ohm behind 100 nH loads each pin below 500 MHz, where the 1.5k alone leaves mu near
* 1.06. In band the choke lifts it to about 3.6k, which costs 0.13 dB of output.
Xdamp pin damp l_q7 l=100n
XRdamp damp vss vss rppd w=2u l=4.8u b=0 m=1
.ends
