v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vcas}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vbias}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1p[9:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=sp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {10 x 30u: 300u at about 3 mA; one cell per 30u keeps gate resistance low} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=M2p[9:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=vcas}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=sp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {cascode, same size as the input device} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=Rshp w=2e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 lab=inp}
C {devices/lab_pin.sym} 720 30 0 0 {name=l10 lab=vbi}
T {800 ohm: sets the gate's real part for the input match} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=M1n[9:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l13 lab=sn}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l16 lab=vss}
T {10 x 30u: 300u at about 3 mA; one cell per 30u keeps gate resistance low} 1480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M2n[9:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l17 lab=outn}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l18 lab=vcas}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l19 lab=sn}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l20 lab=vss}
T {cascode, same size as the input device} 1840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 0 0 0 {name=Rshn w=2e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l21 lab=inn}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l22 lab=vbi}
T {800 ohm: sets the gate's real part for the input match} 2200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 0 0 0 {name=Rb w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2880 -30 0 0 {name=l25 lab=vbias}
C {devices/lab_pin.sym} 2880 30 0 0 {name=l26 lab=vbi}
T {10k: isolates the bias reference from RF} 2920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3240 0 0 0 {name=Cb model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3240 -30 0 0 {name=l27 lab=vbi}
C {devices/lab_pin.sym} 3240 30 0 0 {name=l28 lab=vss}
T {5 pF: AC ground for both shunt resistors} 3280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=Cc model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l29 lab=vcas}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l30 lab=vss}
T {5 pF: cascode gate decoupling} 3640 50 0 0 0.2 0.2 {}
