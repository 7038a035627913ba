v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 w=3e-6 l=3e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=b}
T {10 ohm: loss away from the carrier} 40 50 0 0 0.2 0.2 {}
C {devices/ind.sym} 360 0 0 0 {name=L1 value=1.0n}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 360 30 0 0 {name=l4 lab=n1}
T {1.0 nH, lumped Q7 part outside the core} 400 50 0 0 0.2 0.2 {}
C {devices/res.sym} 720 0 0 0 {name=R2 value="\{twopi*f0*1.0n/7\}"}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 720 30 0 0 {name=l6 lab=n2}
T {Q7 loss of L1: 2 pi f0 L / 7} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C1 model=cap_cmim w=53.2e-6 l=53.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l7 lab=n2}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l8 lab=b}
T {4.25 pF: series resonance with L1 at 2.44 GHz} 1120 50 0 0 0.2 0.2 {}
