v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=ib0}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=ib1}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=i_rep}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=i_tail}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vbias_d}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vcas_d}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mi0p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {en inverter} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=Mi0n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {en inverter} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=Mi1p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 0 {name=l9 lab=ib0b}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=ib0}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
T {ib0 inverter} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=Mi1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l13 lab=ib0b}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=ib0}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {ib0 inverter} 1120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=Mi2p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l17 lab=ib1b}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 lab=ib1}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l20 lab=vdd}
T {ib1 inverter} 1480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=Mi2n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l21 lab=ib1b}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 lab=ib1}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
T {ib1 inverter} 1840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=Mn0 l=8u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=n0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=nb}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {50 uA reference, 320 um2 for matching} 40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 260 0 0 {name=Mnc0 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 230 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 340 260 0 0 {name=l30 lab=iref}
C {devices/lab_pin.sym} 380 290 0 0 {name=l31 lab=n0}
C {devices/lab_pin.sym} 380 260 0 0 {name=l32 lab=vss}
T {reference cascode} 400 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 260 0 0 {name=Rn w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 230 0 0 {name=l33 lab=iref}
C {devices/lab_pin.sym} 720 290 0 0 {name=l34 lab=nb}
T {8k: 0.4 V cascode offset} 760 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 260 0 0 {name=Mn1 l=8u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l35 lab=n1}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l36 lab=nb}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l38 lab=vss}
T {1:1 to the PMOS reference} 1120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 260 0 0 {name=Mnc1 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l39 lab=pa}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l40 lab=iref}
C {devices/lab_pin.sym} 1460 290 0 0 {name=l41 lab=n1}
C {devices/lab_pin.sym} 1460 260 0 0 {name=l42 lab=vss}
T {cascode} 1480 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 260 0 0 {name=Msr l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l43 lab=iref}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l44 lab=enb}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l46 lab=vss}
T {shunts iref when off} 1840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=Mp0 l=2u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 0 {name=l47 lab=p0}
C {devices/lab_pin.sym} -20 520 0 0 {name=l48 lab=pb}
C {devices/lab_pin.sym} 20 490 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 0 {name=l50 lab=vdd}
T {50 uA, 8 units of 6.25 uA (2u x 2u)} 40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 520 0 0 {name=Mpc0 l=1u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 550 0 0 {name=l51 lab=pb}
C {devices/lab_pin.sym} 340 520 0 0 {name=l52 lab=pa}
C {devices/lab_pin.sym} 380 490 0 0 {name=l53 lab=p0}
C {devices/lab_pin.sym} 380 520 0 0 {name=l54 lab=vdd}
T {reference cascode} 400 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 520 0 0 {name=Rp w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 490 0 0 {name=l55 lab=pb}
C {devices/lab_pin.sym} 720 550 0 0 {name=l56 lab=pa}
T {8k: 0.4 V cascode offset} 760 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 520 0 0 {name=Msp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 550 0 0 {name=l57 lab=pb}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l58 lab=en}
C {devices/lab_pin.sym} 1100 490 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1100 520 0 0 {name=l60 lab=vdd}
T {PMOS gates to VDD when off} 1120 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 520 0 0 {name=Mp1 l=2u w=48u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 550 0 0 {name=l61 lab=p1}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l62 lab=pb}
C {devices/lab_pin.sym} 1460 490 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1460 520 0 0 {name=l64 lab=vdd}
T {i_rep base, 24 units = 150 uA: 6 mA a side at code 10, from the AM-AM sweep} 1480 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 520 0 0 {name=Mpc1 l=1u w=48u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l65 lab=i_rep}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l66 lab=pa}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l67 lab=p1}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l68 lab=vdd}
T {cascode} 1840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=Mp2 l=2u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l69 lab=p2}
C {devices/lab_pin.sym} -20 780 0 0 {name=l70 lab=pb}
C {devices/lab_pin.sym} 20 750 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l72 lab=vdd}
T {ib0 step, 12 units = 75 uA} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 780 0 0 {name=Mpc2 l=1u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 810 0 0 {name=l73 lab=r0}
C {devices/lab_pin.sym} 340 780 0 0 {name=l74 lab=pa}
C {devices/lab_pin.sym} 380 750 0 0 {name=l75 lab=p2}
C {devices/lab_pin.sym} 380 780 0 0 {name=l76 lab=vdd}
T {cascode} 400 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 780 0 0 {name=Msw0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 810 0 0 {name=l77 lab=i_rep}
C {devices/lab_pin.sym} 700 780 0 0 {name=l78 lab=ib0b}
C {devices/lab_pin.sym} 740 750 0 0 {name=l79 lab=r0}
C {devices/lab_pin.sym} 740 780 0 0 {name=l80 lab=vdd}
T {ib0 leg switch} 760 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 780 0 0 {name=Mp3 l=2u w=48u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 810 0 0 {name=l81 lab=p3}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l82 lab=pb}
C {devices/lab_pin.sym} 1100 750 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1100 780 0 0 {name=l84 lab=vdd}
T {ib1 step, 24 units = 150 uA} 1120 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 780 0 0 {name=Mpc3 l=1u w=48u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 810 0 0 {name=l85 lab=r1}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l86 lab=pa}
C {devices/lab_pin.sym} 1460 750 0 0 {name=l87 lab=p3}
C {devices/lab_pin.sym} 1460 780 0 0 {name=l88 lab=vdd}
T {cascode} 1480 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 780 0 0 {name=Msw1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 810 0 0 {name=l89 lab=i_rep}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l90 lab=ib1b}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l91 lab=r1}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l92 lab=vdd}
T {ib1 leg switch} 1840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=Mp4 l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l93 lab=p4}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l94 lab=pb}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l96 lab=vdd}
T {i_tail, 4 units = 25 uA} 40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1040 0 0 {name=Mpc4 l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1070 0 0 {name=l97 lab=i_tail}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l98 lab=pa}
C {devices/lab_pin.sym} 380 1010 0 0 {name=l99 lab=p4}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l100 lab=vdd}
T {cascode} 400 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1040 0 0 {name=Mp5 l=2u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l101 lab=p5}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l102 lab=pb}
C {devices/lab_pin.sym} 740 1010 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l104 lab=vdd}
T {driver reference, 8 units = 50 uA} 760 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1040 0 0 {name=Mpc5 l=1u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1070 0 0 {name=l105 lab=vbias_d}
C {devices/lab_pin.sym} 1060 1040 0 0 {name=l106 lab=pa}
C {devices/lab_pin.sym} 1100 1010 0 0 {name=l107 lab=p5}
C {devices/lab_pin.sym} 1100 1040 0 0 {name=l108 lab=vdd}
T {cascode} 1120 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1040 0 0 {name=Md l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1010 0 0 {name=l109 lab=vbias_d}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l110 lab=vbias_d}
C {devices/lab_pin.sym} 1460 1070 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1460 1040 0 0 {name=l112 lab=vss}
T {driver finger / 60 at 50 uA} 1480 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1040 0 0 {name=Msd l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 0 {name=l113 lab=vbias_d}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l114 lab=enb}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1820 1040 0 0 {name=l116 lab=vss}
T {vbias_d to VSS when off} 1840 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=Msc l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l117 lab=dt}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l118 lab=enb}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l120 lab=vdd}
T {divider switch} 40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 360 1300 0 0 {name=Rc1 w=1e-6 l=39e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 360 1270 0 0 {name=l121 lab=dt}
C {devices/lab_pin.sym} 360 1330 0 0 {name=l122 lab=vcas_d}
T {~60k upper leg} 400 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 1300 0 0 {name=Rc2 w=1e-6 l=66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l123 lab=vcas_d}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l124 lab=vss}
T {~100k: vcas_d = 0.62 VDD, 20 uA} 760 1350 0 0 0.2 0.2 {}
