v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode, same size as the input device} -450 40 0 0 0.2 0.2 {}
T {10 x 30u: 300u at about 3 mA; one cell per 30u keeps gate resistance low} -450 235 0 0 0.2 0.2 {}
T {800 ohm: sets the gate's real part for the input match} -710 290 0 1 0.2 0.2 {}
T {cascode, same size as the input device} 450 40 0 1 0.2 0.2 {}
T {10 x 30u: 300u at about 3 mA; one cell per 30u keeps gate resistance low} 450 235 0 1 0.2 0.2 {}
T {800 ohm: sets the gate's real part for the input match} 710 290 0 0 0.2 0.2 {}
T {10k: isolates the bias reference from RF} 1150 45 0 0 0.2 0.2 {}
T {5 pF: AC ground for both shunt resistors} 1150 215 0 0 0.2 0.2 {}
T {5 pF: cascode gate decoupling} 110 75 0 0 0.2 0.2 {}
N -780 200 -640 200 {lab=inp}
N -640 200 -520 200 {lab=inp}
N -640 200 -640 250 {lab=inp}
N -640 310 -640 340 {lab=vbi}
N -480 30 -480 170 {lab=sp}
N -480 200 -480 400 {lab=vss}
N -560 0 -480 0 {lab=vss}
N -480 -160 -480 -30 {lab=outp}
N -780 -160 -480 -160 {lab=outp}
N 640 200 780 200 {lab=inn}
N 520 200 640 200 {lab=inn}
N 640 200 640 250 {lab=inn}
N 640 310 640 340 {lab=vbi}
N 480 30 480 170 {lab=sn}
N 480 200 480 400 {lab=vss}
N 480 0 560 0 {lab=vss}
N 480 -160 480 -30 {lab=outn}
N 480 -160 780 -160 {lab=outn}
N -440 0 0 0 {lab=vcas}
N 0 0 440 0 {lab=vcas}
N 0 -220 0 0 {lab=vcas}
N 0 0 0 60 {lab=vcas}
N 0 120 0 400 {lab=vss}
N 1040 -160 1040 30 {lab=vbias}
N 1040 90 1040 200 {lab=vbi}
N 1040 260 1040 400 {lab=vss}
N 480 400 1040 400 {lab=vss}
N -780 400 -480 400 {lab=vss}
N 0 400 480 400 {lab=vss}
N -480 400 0 400 {lab=vss}
C {devices/iopin.sym} -780 200 0 1 {name=p1 lab=inp}
C {devices/iopin.sym} 780 200 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -780 -160 0 1 {name=p3 lab=outp}
C {devices/iopin.sym} 780 -160 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 0 -220 0 0 {name=p5 lab=vcas}
C {devices/iopin.sym} 1040 -160 0 1 {name=p6 lab=vbias}
C {devices/iopin.sym} -780 -240 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -780 400 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 200 0 0 {name=M1p[9:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 0 0 1 {name=M2p[9:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -640 280 0 1 {name=Rshp w=2e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 1 {name=M1n[9:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 0 {name=M2n[9:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 280 0 0 {name=Rshn w=2e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1040 60 0 0 {name=Rb w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1040 230 0 0 {name=Cb model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 90 0 0 {name=Cc model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -640 340 0 0 {name=l1 lab=vbi}
C {devices/lab_pin.sym} -480 100 0 0 {name=l2 lab=sp}
C {devices/lab_pin.sym} -560 0 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 640 340 2 0 {name=l4 lab=vbi}
C {devices/lab_pin.sym} 480 100 2 0 {name=l5 lab=sn}
C {devices/lab_pin.sym} 560 0 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 1040 145 0 0 {name=l7 lab=vbi}
