v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode shares the drain swing with the input device} -610 40 0 0 0.2 0.2 {}
T {20 x 30u: 600u, 43 mA peak at a 0.85 V knee} -610 235 0 0 0.2 0.2 {}
T {cascode shares the drain swing with the input device} 610 40 0 1 0.2 0.2 {}
T {20 x 30u: 600u, 43 mA peak at a 0.85 V knee} 610 235 0 1 0.2 0.2 {}
T {5k: cascode gate feed, matches the replica} 110 -105 0 0 0.2 0.2 {}
T {10 pF in two 5 pF MIMs, each under the kit's 5625 um2 limit: cascode gate AC ground} 20 140 0 0 0.2 0.2 {}
N -880 200 -680 200 {lab=gp}
N -640 30 -640 170 {lab=mp}
N -640 200 -640 400 {lab=vss}
N -720 0 -640 0 {lab=vss}
N -640 -140 -640 -30 {lab=dp}
N -880 -140 -640 -140 {lab=dp}
N 680 200 880 200 {lab=gn}
N 640 30 640 170 {lab=mn}
N 640 200 640 400 {lab=vss}
N 640 0 720 0 {lab=vss}
N 640 -140 640 -30 {lab=dn}
N 640 -140 880 -140 {lab=dn}
N -600 0 0 0 {lab=cg}
N 0 0 600 0 {lab=cg}
N 0 -240 0 -120 {lab=vcas}
N 0 -60 0 0 {lab=cg}
N 0 0 0 60 {lab=cg}
N 0 120 0 400 {lab=vss}
N 0 400 640 400 {lab=vss}
N -880 400 -640 400 {lab=vss}
N -640 400 0 400 {lab=vss}
C {devices/iopin.sym} -880 200 0 1 {name=p1 lab=gp}
C {devices/iopin.sym} 880 200 0 0 {name=p2 lab=gn}
C {devices/iopin.sym} -880 -140 0 1 {name=p3 lab=dp}
C {devices/iopin.sym} 880 -140 0 0 {name=p4 lab=dn}
C {devices/iopin.sym} 0 -240 0 0 {name=p5 lab=vcas}
C {devices/iopin.sym} -880 400 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -660 200 0 0 {name=M3p[19:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 0 0 1 {name=M4p[19:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 200 0 1 {name=M3n[19:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=M4n[19:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -90 0 0 {name=Rc w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 90 0 0 {name=Cg model=cap_cmim w=57.7e-6 l=57.7e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} -640 100 0 0 {name=l1 lab=mp}
C {devices/lab_pin.sym} -720 0 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 640 100 2 0 {name=l3 lab=mn}
C {devices/lab_pin.sym} 720 0 2 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} -200 0 0 0 {name=l5 lab=cg}
