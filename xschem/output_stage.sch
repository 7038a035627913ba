v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=gp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=gn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=dp}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=dn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vcas}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M3p[19:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=mp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {20 x 30u: 600u, 43 mA peak at a 0.85 V knee} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=M4p[19:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=dp}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=cg}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=mp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {cascode shares the drain swing with the input device} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=M3n[19:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l11 lab=mn}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l12 lab=gn}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l14 lab=vss}
T {20 x 30u: 600u, 43 mA peak at a 0.85 V knee} 1120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=M4n[19:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l15 lab=dn}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l16 lab=cg}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l17 lab=mn}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l18 lab=vss}
T {cascode shares the drain swing with the input device} 1480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 0 0 0 {name=Rc w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l21 lab=vcas}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l22 lab=cg}
T {5k: cascode gate feed, matches the replica} 2200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 0 0 0 {name=Cg model=cap_cmim w=57.7e-6 l=57.7e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l23 lab=cg}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l24 lab=vss}
T {10 pF in two 5 pF MIMs, each under the kit's 5625 um2 limit: cascode gate AC ground} 2560 50 0 0 0.2 0.2 {}
