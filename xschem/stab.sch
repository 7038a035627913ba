v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.0 nH, lumped Q7 part outside the core} 140 -150 0 0 0.2 0.2 {}
T {Q7 loss of L1: 2 pi f0 L / 7} 140 -10 0 0 0.2 0.2 {}
T {4.25 pF: series resonance with L1 at 2.44 GHz} 140 130 0 0 0.2 0.2 {}
T {10 ohm: loss away from the carrier} 630 10 0 0 0.2 0.2 {}
N 0 -220 480 -220 {lab=a}
N 480 -220 480 -10 {lab=a}
N 0 -220 0 -170 {lab=a}
N 0 -110 0 -30 {lab=n1}
N 0 30 0 110 {lab=n2}
N 0 170 0 240 {lab=b}
N 480 240 720 240 {lab=b}
N 480 50 480 240 {lab=b}
N -200 -220 0 -220 {lab=a}
N 0 240 480 240 {lab=b}
C {devices/iopin.sym} -200 -220 0 1 {name=p1 lab=a}
C {devices/iopin.sym} 720 240 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -200 320 0 1 {name=p3 lab=vss}
C {sg13g2_pr/rsil.sym} 480 20 0 0 {name=R1 w=3e-6 l=3e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/ind.sym} 0 -140 0 0 {name=L1 value=1.0n}
C {devices/res.sym} 0 0 0 0 {name=R2 value="\{twopi*f0*1.0n/7\}"}
C {sg13g2_pr/cap_cmim.sym} 0 140 0 0 {name=C1 model=cap_cmim w=53.2e-6 l=53.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l2 lab=n2}
