v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mb l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {25 uA diode, 5u x 2u unit} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=Mt l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=t}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {25 uA tail, 1:1 with Mb} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=Rs1 w=1e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 lab=s1}
C {devices/lab_pin.sym} 720 30 0 0 {name=l10 lab=t}
T {20k: Gm ~ 40 uS, 0.25 V drop} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=Rs2 w=1e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l11 lab=s2}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l12 lab=t}
T {20k} 1120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=M1 l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l13 lab=d1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l15 lab=s1}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l16 lab=vss}
T {input pair, 40 um2 for offset} 1480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M2 l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l17 lab=o1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l19 lab=s2}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l20 lab=vss}
T {input pair} 1840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M3 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l21 lab=d1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=d1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 lab=vdd}
T {load diode, 64 um2 for offset} 40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 260 0 0 {name=M4 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 290 0 0 {name=l25 lab=o1}
C {devices/lab_pin.sym} 340 260 0 0 {name=l26 lab=d1}
C {devices/lab_pin.sym} 380 230 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 380 260 0 0 {name=l28 lab=vdd}
T {load mirror} 400 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 260 0 0 {name=M6 l=2u w=64u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 290 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 700 260 0 0 {name=l30 lab=o1}
C {devices/lab_pin.sym} 740 230 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 740 260 0 0 {name=l32 lab=vdd}
T {8 x M4 in W/L: 100 uA, no systematic offset} 760 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 260 0 0 {name=M7 l=2u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l36 lab=vss}
T {4 x Mb: 100 uA} 1120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 260 0 0 {name=Rz w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l37 lab=o1}
C {devices/lab_pin.sym} 1440 290 0 0 {name=l38 lab=z}
T {3k: about 2/gm2, zero into the LHP} 1480 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 260 0 0 {name=Cc model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l39 lab=z}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l40 lab=out}
T {5 pF: GBW about 1 MHz} 1840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=Mip l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 0 {name=l41 lab=enb}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 lab=en}
C {devices/lab_pin.sym} 20 490 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 0 {name=l44 lab=vdd}
T {en inverter} 40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 520 0 0 {name=Min l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 490 0 0 {name=l45 lab=enb}
C {devices/lab_pin.sym} 340 520 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 380 550 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 380 520 0 0 {name=l48 lab=vss}
T {en inverter} 400 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 520 0 0 {name=Mso l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 490 0 0 {name=l49 lab=out}
C {devices/lab_pin.sym} 700 520 0 0 {name=l50 lab=enb}
C {devices/lab_pin.sym} 740 550 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 740 520 0 0 {name=l52 lab=vss}
T {rail to VSS when off} 760 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 520 0 0 {name=Msp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 550 0 0 {name=l53 lab=o1}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l54 lab=en}
C {devices/lab_pin.sym} 1100 490 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1100 520 0 0 {name=l56 lab=vdd}
T {M6 off when off} 1120 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 520 0 0 {name=Msb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 490 0 0 {name=l57 lab=ibias}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l58 lab=enb}
C {devices/lab_pin.sym} 1460 550 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1460 520 0 0 {name=l60 lab=vss}
T {mirror gates to VSS when off} 1480 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=Mkp l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l61 lab=kick}
C {devices/lab_pin.sym} -20 780 0 0 {name=l62 lab=d1}
C {devices/lab_pin.sym} 20 750 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l64 lab=vdd}
T {start-up detector load, M3 / 4: 3 uA} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 780 0 0 {name=Mkd l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 750 0 0 {name=l65 lab=kick}
C {devices/lab_pin.sym} 340 780 0 0 {name=l66 lab=out}
C {devices/lab_pin.sym} 380 810 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 380 780 0 0 {name=l68 lab=vss}
T {output-finger length, so it tracks the rail} 400 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 780 0 0 {name=Mk l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 750 0 0 {name=l69 lab=o1}
C {devices/lab_pin.sym} 700 780 0 0 {name=l70 lab=kick}
C {devices/lab_pin.sym} 740 810 0 0 {name=l71 lab=k}
C {devices/lab_pin.sym} 740 780 0 0 {name=l72 lab=vss}
T {pulls o1 down while the rail is low} 760 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 780 0 0 {name=Mkt l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 750 0 0 {name=l73 lab=k}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l74 lab=ibias}
C {devices/lab_pin.sym} 1100 810 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1100 780 0 0 {name=l76 lab=vss}
T {25 uA, 1:1 with Mb} 1120 830 0 0 0.2 0.2 {}
