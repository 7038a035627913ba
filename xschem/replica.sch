v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 x 30u: output half / 5, four cells so that each draws its own offsets} 30 212 0 0 0.2 0.2 {}
T {2k: replica gain about 6, no current at balance} 260 150 0 0 0.2 0.2 {}
T {output cascode / 20, sets y} 520 -60 0 1 0.2 0.2 {}
T {copy of Mr under the cascode copy} 590 315 0 0 0.2 0.2 {}
T {5k: gate feed as in the output stage} 760 -75 0 0 0.2 0.2 {}
T {~100k: 20 uA start-up sink, 40 mV on Rx} 1010 150 0 0 0.2 0.2 {}
T {sink switch, on with en} 920 280 0 0 0.2 0.2 {}
N -360 160 -120 160 {lab=g}
N -120 160 -40 160 {lab=g}
N 0 160 0 400 {lab=vss}
N 0 40 0 130 {lab=x}
N -360 40 0 40 {lab=x}
N 0 40 240 40 {lab=x}
N 240 40 240 70 {lab=x}
N 240 130 560 130 {lab=y}
N -360 -200 560 -200 {lab=vdd}
N 560 -200 560 -30 {lab=vdd}
N 560 130 560 230 {lab=y}
N 480 0 560 0 {lab=vss}
N 560 260 560 400 {lab=vss}
N -120 160 -120 260 {lab=g}
N -120 260 520 260 {lab=g}
N 680 -150 680 -90 {lab=vcas}
N 680 -30 680 0 {lab=gc}
N 600 0 680 0 {lab=gc}
N 860 100 1200 100 {lab=y}
N 860 100 860 130 {lab=y}
N 860 190 860 230 {lab=sk}
N 900 260 1200 260 {lab=en}
N 860 260 860 400 {lab=vss}
N 560 400 860 400 {lab=vss}
N -360 400 0 400 {lab=vss}
N 560 100 560 130 {lab=y}
N 0 400 560 400 {lab=vss}
N 560 30 560 100 {lab=y}
N 560 100 860 100 {lab=y}
C {devices/iopin.sym} -360 160 0 1 {name=p1 lab=g}
C {devices/iopin.sym} -360 40 0 1 {name=p2 lab=x}
C {devices/iopin.sym} 1200 100 0 0 {name=p3 lab=y}
C {devices/iopin.sym} 680 -150 0 0 {name=p4 lab=vcas}
C {devices/iopin.sym} 1200 260 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -360 -200 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -360 400 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 160 0 0 {name=Mr[3:0] l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 260 0 0 {name=Mr2 l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 0 0 1 {name=Mrc2 l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 680 -60 0 0 {name=Rc w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 100 0 0 {name=Rx w=2e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 860 160 0 0 {name=Rs w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 260 0 1 {name=Ms l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 640 0 2 0 {name=l2 lab=gc}
C {devices/lab_pin.sym} 860 210 2 0 {name=l3 lab=sk}
