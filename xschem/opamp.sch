v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {25 uA diode, 5u x 2u unit} -650 320 0 0 0.2 0.2 {}
T {25 uA tail, 1:1 with Mb} 30 320 0 0 0.2 0.2 {}
T {20k: Gm ~ 40 uS, 0.25 V drop} -200 140 0 0 0.2 0.2 {}
T {20k} 200 140 0 1 0.2 0.2 {}
T {input pair, 40 um2 for offset} -180 40 0 0 0.2 0.2 {}
T {input pair} 180 40 0 1 0.2 0.2 {}
T {load diode, 64 um2 for offset} -260 -160 0 1 0.2 0.2 {}
T {load mirror} 260 -160 0 0 0.2 0.2 {}
T {8 x M4 in W/L: 100 uA, no systematic offset} 800 -70 0 0 0.2 0.2 {}
T {4 x Mb: 100 uA} 800 320 0 0 0.2 0.2 {}
T {3k: about 2/gm2, zero into the LHP} 560 -50 0 0 0.2 0.2 {}
T {5 pF: GBW about 1 MHz} 640 112 0 0 0.2 0.2 {}
T {en inverter} 600 720 0 0 0.2 0.2 {}
T {en inverter} 600 1080 0 0 0.2 0.2 {}
T {rail to VSS when off} 1030 320 0 0 0.2 0.2 {}
T {M6 off when off} 420 -190 0 0 0.2 0.2 {}
T {mirror gates to VSS when off} -870 340 0 0 0.2 0.2 {}
T {start-up detector load, M3 / 4: 3 uA} -260 720 0 0 0.2 0.2 {}
T {output-finger length, so it tracks the rail} -260 1080 0 0 0.2 0.2 {}
T {pulls o1 down while the rail is low} 20 900 0 0 0.2 0.2 {}
T {25 uA, 1:1 with Mb} 20 1080 0 0 0.2 0.2 {}
T {gate at vss: shares the off-state supply with M6} 900 70 0 0 0.2 0.2 {}
T {gate at vss: keeps Mkp off the supply when off} -400 812 0 1 0.2 0.2 {}
T {gate at vdd: keeps Mk off the supply when off} 20 690 0 0 0.2 0.2 {}
N -1040 0 -260 0 {lab=inn}
N 260 0 330 0 {lab=inp}
N -220 0 -140 0 {lab=vss}
N 140 0 220 0 {lab=vss}
N -220 30 -220 70 {lab=s1}
N 220 30 220 70 {lab=s2}
N -220 130 -220 190 {lab=t}
N 0 190 220 190 {lab=t}
N 220 130 220 190 {lab=t}
N 0 190 0 250 {lab=t}
N 0 280 0 420 {lab=vss}
N -220 -320 -220 -200 {lab=vdd}
N 220 -320 220 -200 {lab=vdd}
N -180 -200 -120 -200 {lab=d1}
N -120 -200 180 -200 {lab=d1}
N -120 -200 -120 -110 {lab=d1}
N -220 -110 -120 -110 {lab=d1}
N -220 -110 -220 -30 {lab=d1}
N 220 -110 220 -30 {lab=o1}
N 540 -110 720 -110 {lab=o1}
N 760 -320 760 -110 {lab=vdd}
N 760 210 760 250 {lab=out}
N 760 280 760 420 {lab=vss}
N 540 -110 540 -30 {lab=o1}
N 540 30 540 80 {lab=z}
N 540 140 540 170 {lab=out}
N 540 170 760 170 {lab=out}
N 760 140 1040 140 {lab=out}
N 400 -320 400 -230 {lab=vdd}
N 400 -200 400 -110 {lab=o1}
N 1020 210 1020 250 {lab=out}
N 760 210 1020 210 {lab=out}
N 1020 280 1020 420 {lab=vss}
N -700 200 -660 200 {lab=ibias}
N -660 200 -660 250 {lab=ibias}
N -700 200 -700 280 {lab=ibias}
N -880 200 -880 270 {lab=ibias}
N -660 280 -660 420 {lab=vss}
N -880 300 -880 420 {lab=vss}
N -300 560 -300 680 {lab=vdd}
N -300 860 -300 1010 {lab=kick}
N -300 1040 -300 1180 {lab=vss}
N -300 860 -40 860 {lab=kick}
N 0 660 0 710 {lab=o1}
N 0 740 80 740 {lab=vss}
N 0 770 0 830 {lab=ko}
N 0 860 80 860 {lab=vss}
N 0 890 0 1010 {lab=k}
N 0 1040 0 1180 {lab=vss}
N 480 680 520 680 {lab=en}
N 480 860 480 1040 {lab=en}
N 480 1040 520 1040 {lab=en}
N 320 860 480 860 {lab=en}
N 560 560 560 680 {lab=vdd}
N 560 860 560 1010 {lab=enb}
N 560 1040 560 1180 {lab=vss}
N 560 860 680 860 {lab=enb}
N -300 560 560 560 {lab=vdd}
N 0 1180 560 1180 {lab=vss}
N 400 -320 760 -320 {lab=vdd}
N 760 420 1020 420 {lab=vss}
N -220 190 0 190 {lab=t}
N -660 420 0 420 {lab=vss}
N -1040 -320 -220 -320 {lab=vdd}
N -220 -320 220 -320 {lab=vdd}
N -220 -170 -220 -110 {lab=d1}
N 220 -170 220 -110 {lab=o1}
N 0 420 760 420 {lab=vss}
N 400 -110 540 -110 {lab=o1}
N 760 140 760 170 {lab=out}
N 760 -80 760 50 {lab=m6}
N 760 80 840 80 {lab=vdd}
N 760 110 760 140 {lab=out}
N 220 -320 400 -320 {lab=vdd}
N 220 -110 400 -110 {lab=o1}
N 760 170 760 210 {lab=out}
N -880 200 -700 200 {lab=ibias}
N -1040 200 -880 200 {lab=ibias}
N -880 420 -660 420 {lab=vss}
N -1040 420 -880 420 {lab=vss}
N -500 560 -300 560 {lab=vdd}
N -500 1180 -300 1180 {lab=vss}
N -300 710 -300 770 {lab=kx}
N -300 800 -220 800 {lab=vdd}
N -300 830 -300 860 {lab=kick}
N -300 1180 0 1180 {lab=vss}
N 480 680 480 860 {lab=en}
N 560 710 560 860 {lab=enb}
C {devices/iopin.sym} 330 0 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -1040 0 0 1 {name=p2 lab=inn}
C {devices/iopin.sym} 1040 140 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -1040 200 0 1 {name=p4 lab=ibias}
C {devices/iopin.sym} 320 860 0 1 {name=p5 lab=en}
C {devices/iopin.sym} -1040 -320 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -1040 420 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -680 280 0 0 {name=Mb l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 280 0 0 {name=Mt l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -220 100 0 0 {name=Rs1 w=1e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 220 100 0 1 {name=Rs2 w=1e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 0 0 0 {name=M1 l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 1 {name=M2 l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -200 0 1 {name=M3 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M4 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -110 0 0 {name=M6 l=2u w=64u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 280 0 0 {name=M7 l=2u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 540 0 0 0 {name=Rz w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 540 110 0 0 {name=Cc model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 680 0 0 {name=Mip l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1040 0 0 {name=Min l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 280 0 0 {name=Mso l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -230 0 0 {name=Msp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 300 0 0 {name=Msb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 680 0 0 {name=Mkp l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 1040 0 0 {name=Mkd l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 860 0 0 {name=Mk l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 1040 0 0 {name=Mkt l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -140 0 2 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 140 0 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -220 50 0 0 {name=l3 lab=s1}
C {devices/lab_pin.sym} 220 50 2 0 {name=l4 lab=s2}
C {devices/lab_pin.sym} 0 220 2 0 {name=l5 lab=t}
C {devices/lab_pin.sym} -40 280 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} -220 -60 0 0 {name=l7 lab=d1}
C {devices/lab_pin.sym} 720 280 0 0 {name=l8 lab=ibias}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l9 lab=o1}
C {devices/lab_pin.sym} 540 55 2 0 {name=l10 lab=z}
C {devices/lab_pin.sym} 360 -230 0 0 {name=l11 lab=en}
C {devices/lab_pin.sym} 980 280 0 0 {name=l12 lab=enb}
C {devices/lab_pin.sym} -920 300 0 0 {name=l13 lab=enb}
C {devices/lab_pin.sym} -340 680 0 0 {name=l14 lab=d1}
C {devices/lab_pin.sym} -340 1040 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} -300 940 2 0 {name=l16 lab=kick}
C {devices/lab_pin.sym} 0 660 2 0 {name=l17 lab=o1}
C {devices/lab_pin.sym} 80 860 2 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 0 960 2 0 {name=l19 lab=k}
C {devices/lab_pin.sym} -40 1040 0 0 {name=l20 lab=ibias}
C {devices/lab_pin.sym} 680 860 2 0 {name=l21 lab=enb}
C {devices/lab_pin.sym} -500 560 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} -500 1180 0 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 80 0 0 {name=M6c l=0.45u w=64u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 80 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 840 80 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 760 10 2 0 {name=l26 lab=m6}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 800 0 0 {name=Mkc l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 740 0 0 {name=Mkn l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -340 800 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} -220 800 2 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} -300 740 2 0 {name=l29 lab=kx}
C {devices/lab_pin.sym} -40 740 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 80 740 2 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 0 800 2 0 {name=l32 lab=ko}
