v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=g}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=x}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vcas}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mr l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {30u: output half / 20, same 5u finger} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=Mr2 l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=y}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=g}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {copy of Mr under the cascode copy} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=Mrc2 l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=gc}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 lab=y}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {output cascode / 20, sets y} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=Rc w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l13 lab=vcas}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l14 lab=gc}
T {5k: gate feed as in the output stage} 1120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=Rx w=2e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l16 lab=y}
T {2k: replica gain about 6, no current at balance} 1480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=Rs w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l18 lab=sk}
T {~100k: 20 uA start-up sink, 40 mV on Rx} 1840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=Ms l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=sk}
C {devices/lab_pin.sym} -20 260 0 0 {name=l20 lab=en}
C {devices/lab_pin.sym} 20 290 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l22 lab=vss}
T {sink switch, on with en} 40 310 0 0 0.2 0.2 {}
