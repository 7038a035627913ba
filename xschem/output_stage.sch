v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode shares the drain swing with the input device} -610 40 0 0 0.2 0.2 {}
T {cascode shares the drain swing with the input device} 610 40 0 1 0.2 0.2 {}
T {5k: cascode gate feed, matches the replica} 110 -105 0 0 0.2 0.2 {}
T {10 pF in two 5 pF MIMs, each under the kit's 5625 um2 limit: cascode gate AC ground} 20 140 0 0 0.2 0.2 {}
N -640 30 -640 100 {lab=mp}
N -720 0 -640 0 {lab=vss}
N -640 -140 -640 -30 {lab=dp}
N -880 -140 -640 -140 {lab=dp}
N 640 30 640 100 {lab=mn}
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
C {devices/iopin.sym} -270 260 0 1 {name=p1 lab=gp0}
C {devices/iopin.sym} -440 260 0 1 {name=p2 lab=gp1}
C {devices/iopin.sym} -610 260 0 1 {name=p3 lab=gp2}
C {devices/iopin.sym} -780 260 0 1 {name=p4 lab=gp3}
C {devices/iopin.sym} 270 260 0 0 {name=p5 lab=gn0}
C {devices/iopin.sym} 440 260 0 0 {name=p6 lab=gn1}
C {devices/iopin.sym} 610 260 0 0 {name=p7 lab=gn2}
C {devices/iopin.sym} 780 260 0 0 {name=p8 lab=gn3}
C {devices/iopin.sym} -880 -140 0 1 {name=p9 lab=dp}
C {devices/iopin.sym} 880 -140 0 0 {name=p10 lab=dn}
C {devices/iopin.sym} 0 -240 0 0 {name=p11 lab=vcas}
C {devices/iopin.sym} -880 400 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 0 0 1 {name=M4p[19:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=M4n[19:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -90 0 0 {name=Rc w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 90 0 0 {name=Cg model=cap_cmim w=57.7e-6 l=57.7e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} -640 100 0 0 {name=l1 lab=mp}
C {devices/lab_pin.sym} -720 0 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 640 100 2 0 {name=l3 lab=mn}
C {devices/lab_pin.sym} 720 0 2 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} -200 0 0 0 {name=l5 lab=cg}
T {20 x 30u a half: 600u, 43 mA peak at a 0.85 V knee} -610 480 0 0 0.2 0.2 {}
T {segments of 8, 2, 4 and 6 cells: 1, 0.7, 0.5 and 0.4 of the stage on, 3 dB steps with the cascode loss at 0.4} -610 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 260 0 0 {name=M3p0[7:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -230 230 0 0 {name=lpd0 lab=mp}
C {devices/lab_pin.sym} -230 260 0 0 {name=lpb0 lab=vss}
C {devices/lab_pin.sym} -230 290 0 0 {name=lps0 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 260 0 0 {name=M3p1[1:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -400 230 0 0 {name=lpd1 lab=mp}
C {devices/lab_pin.sym} -400 260 0 0 {name=lpb1 lab=vss}
C {devices/lab_pin.sym} -400 290 0 0 {name=lps1 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -590 260 0 0 {name=M3p2[3:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -570 230 0 0 {name=lpd2 lab=mp}
C {devices/lab_pin.sym} -570 260 0 0 {name=lpb2 lab=vss}
C {devices/lab_pin.sym} -570 290 0 0 {name=lps2 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -760 260 0 0 {name=M3p3[5:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -740 230 0 0 {name=lpd3 lab=mp}
C {devices/lab_pin.sym} -740 260 0 0 {name=lpb3 lab=vss}
C {devices/lab_pin.sym} -740 290 0 0 {name=lps3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 260 0 1 {name=M3n0[7:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 230 230 0 1 {name=lnd0 lab=mn}
C {devices/lab_pin.sym} 230 260 0 1 {name=lnb0 lab=vss}
C {devices/lab_pin.sym} 230 290 0 1 {name=lns0 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 1 {name=M3n1[1:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 230 0 1 {name=lnd1 lab=mn}
C {devices/lab_pin.sym} 400 260 0 1 {name=lnb1 lab=vss}
C {devices/lab_pin.sym} 400 290 0 1 {name=lns1 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 590 260 0 1 {name=M3n2[3:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 230 0 1 {name=lnd2 lab=mn}
C {devices/lab_pin.sym} 570 260 0 1 {name=lnb2 lab=vss}
C {devices/lab_pin.sym} 570 290 0 1 {name=lns2 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 260 0 1 {name=M3n3[5:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 1 {name=lnd3 lab=mn}
C {devices/lab_pin.sym} 740 260 0 1 {name=lnb3 lab=vss}
C {devices/lab_pin.sym} 740 290 0 1 {name=lns3 lab=vss}
