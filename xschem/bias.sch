v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference cascode} 30 184 0 0 0.2 0.2 {}
T {1:1 to the PMOS reference} 390 344 0 0 0.2 0.2 {}
T {cascode, gate on nc so it shares the off-state supply} 390 184 0 0 0.2 0.2 {}
T {reference cascode} 390 -236 0 0 0.2 0.2 {}
T {shunts iref when off} -270 264 0 0 0.2 0.2 {}
T {PMOS gates to VDD when off} 710 -256 0 0 0.2 0.2 {}
T {driver finger / 60 at 50 uA} 950 304 0 0 0.2 0.2 {}
T {vbias_d to VSS when off} 1150 224 0 0 0.2 0.2 {}
T {divider switch: vcas_d rests at vdd when off, as the output cascode gate} 1350 284 0 0 0.2 0.2 {}
T {i_rep base, 96 units = 600 uA into four replica cells: 6 mA a side at code 10, from the AM-AM sweep} 390 684 0 0 0.2 0.2 {}
T {cascode} 390 844 0 0 0.2 0.2 {}
T {ib0 step, 48 units = 300 uA} -250 684 0 0 0.2 0.2 {}
T {cascode} -250 844 0 0 0.2 0.2 {}
T {ib1 step, 96 units = 600 uA} 70 684 0 0 0.2 0.2 {}
T {cascode} 70 844 0 0 0.2 0.2 {}
T {i_tail, 4 units = 25 uA} 1650 -396 0 0 0.2 0.2 {}
T {cascode} 1650 -236 0 0 0.2 0.2 {}
T {driver reference, 8 units = 50 uA} 950 -396 0 0 0.2 0.2 {}
T {cascode} 950 -236 0 0 0.2 0.2 {}
T {ib0 leg switch} -250 1004 0 0 0.2 0.2 {}
T {ib1 leg switch} 70 1004 0 0 0.2 0.2 {}
T {en inverter} 1080 724 0 0 0.2 0.2 {}
T {en inverter} 1080 1084 0 0 0.2 0.2 {}
T {ib0 inverter} 1560 724 0 0 0.2 0.2 {}
T {ib0 inverter} 1560 1084 0 0 0.2 0.2 {}
T {ib1 inverter} 2040 724 0 0 0.2 0.2 {}
T {ib1 inverter} 2040 1084 0 0 0.2 0.2 {}
T {50 uA reference, 320 um2 for matching} -30 344 0 1 0.2 0.2 {}
T {50 uA, 8 units of 6.25 uA (2u x 2u)} 330 -396 0 1 0.2 0.2 {}
T {8k: 0.4 V cascode offset} 100 -35 0 0 0.2 0.2 {}
T {8k: 0.4 V cascode offset} 460 -135 0 0 0.2 0.2 {}
T {~60k upper leg} 1420 -315 0 0 0.2 0.2 {}
T {~100k: vcas_d = 0.62 VDD, 20 uA} 1420 185 0 0 0.2 0.2 {}
T {pc follows pa when on} 2320 -450 0 0 0.2 0.2 {}
T {two in series: each holds part of the supply when off} 2320 -330 0 0 0.2 0.2 {}
T {pc to vss when off} 2320 -190 0 0 0.2 0.2 {}
T {nc to vdd when off} 3020 -450 0 0 0.2 0.2 {}
T {nc follows iref when on} 3020 -330 0 0 0.2 0.2 {}
T {two in series: no DC path, iref unloaded} 3020 -190 0 0 0.2 0.2 {}
T {Mpc4, Mpc5 gate on pc: with en low pa rests at vdd and their drains at vss} 2200 -600 0 0 0.2 0.2 {}
N -100 -80 0 -80 {lab=iref}
N 0 -80 0 -50 {lab=iref}
N 0 60 0 110 {lab=nb}
N -100 -80 -100 140 {lab=iref}
N -100 140 -40 140 {lab=iref}
N 0 170 0 270 {lab=n0}
N 0 300 0 400 {lab=vss}
N 0 140 80 140 {lab=vss}
N 40 300 140 300 {lab=nb}
N 140 300 320 300 {lab=nb}
N 140 60 140 300 {lab=nb}
N 0 60 140 60 {lab=nb}
N 240 140 320 140 {lab=nc}
N 360 170 360 270 {lab=n1}
N 360 300 360 400 {lab=vss}
N 360 140 440 140 {lab=vss}
N 360 -560 360 -440 {lab=vdd}
N 360 -410 360 -310 {lab=p0}
N 360 -280 440 -280 {lab=vdd}
N 360 -180 360 -150 {lab=pb}
N 360 -20 360 110 {lab=pa}
N 400 -440 520 -440 {lab=pb}
N 520 -440 520 -180 {lab=pb}
N 360 -180 520 -180 {lab=pb}
N 280 -280 320 -280 {lab=pa}
N 280 -280 280 -20 {lab=pa}
N 280 -20 360 -20 {lab=pa}
N -300 -80 -300 190 {lab=iref}
N -300 220 -300 400 {lab=vss}
N 680 -560 680 -300 {lab=vdd}
N 680 -270 680 -180 {lab=pb}
N 520 -180 680 -180 {lab=pb}
N 920 -560 920 -440 {lab=vdd}
N 920 -410 920 -310 {lab=p5}
N 920 -280 1000 -280 {lab=vdd}
N 920 120 920 230 {lab=vbias_d}
N 880 120 880 260 {lab=vbias_d}
N 880 120 920 120 {lab=vbias_d}
N 920 260 920 400 {lab=vss}
N 1120 100 1120 150 {lab=vbias_d}
N 920 100 1120 100 {lab=vbias_d}
N 1120 180 1120 400 {lab=vss}
N 800 20 920 20 {lab=vbias_d}
N 1320 -560 1320 -330 {lab=vdd}
N 1320 20 1320 170 {lab=vcas_d}
N 1320 230 1320 270 {lab=dt}
N 1320 300 1320 400 {lab=vss}
N 1320 20 1420 20 {lab=vcas_d}
N 1620 -560 1620 -440 {lab=vdd}
N 1620 -410 1620 -310 {lab=p4}
N 1620 -280 1700 -280 {lab=vdd}
N 1620 -250 1620 20 {lab=i_tail}
N 1620 20 1720 20 {lab=i_tail}
N 1320 -560 1620 -560 {lab=vdd}
N 1120 400 1320 400 {lab=vss}
N 1530 520 2010 520 {lab=vdd}
N 1530 1200 2010 1200 {lab=vss}
N -280 520 -280 640 {lab=vdd}
N -280 670 -280 770 {lab=p2}
N -280 800 -200 800 {lab=vdd}
N 40 520 40 640 {lab=vdd}
N 40 670 40 770 {lab=p3}
N 40 800 120 800 {lab=vdd}
N 360 520 360 640 {lab=vdd}
N 360 670 360 770 {lab=p1}
N 360 800 440 800 {lab=vdd}
N -280 830 -280 930 {lab=r0}
N -280 960 -200 960 {lab=vdd}
N -280 990 -280 1140 {lab=i_rep}
N 40 830 40 930 {lab=r1}
N 40 960 120 960 {lab=vdd}
N 40 990 40 1140 {lab=i_rep}
N 360 830 360 1140 {lab=i_rep}
N 360 1140 520 1140 {lab=i_rep}
N 970 680 1010 680 {lab=en}
N 970 860 970 1040 {lab=en}
N 970 1040 1010 1040 {lab=en}
N 850 860 970 860 {lab=en}
N 1050 520 1050 680 {lab=vdd}
N 1050 1040 1050 1200 {lab=vss}
N 1050 860 1050 1010 {lab=enb}
N 1050 860 1170 860 {lab=enb}
N 1450 680 1490 680 {lab=ib0}
N 1450 860 1450 1040 {lab=ib0}
N 1450 1040 1490 1040 {lab=ib0}
N 1330 860 1450 860 {lab=ib0}
N 1530 520 1530 680 {lab=vdd}
N 1530 1040 1530 1200 {lab=vss}
N 1530 860 1530 1010 {lab=ib0b}
N 1530 860 1650 860 {lab=ib0b}
N 1930 680 1970 680 {lab=ib1}
N 1930 860 1930 1040 {lab=ib1}
N 1930 1040 1970 1040 {lab=ib1}
N 1810 860 1930 860 {lab=ib1}
N 2010 520 2010 680 {lab=vdd}
N 2010 1040 2010 1200 {lab=vss}
N 2010 860 2010 1010 {lab=ib1b}
N 2010 860 2130 860 {lab=ib1b}
N -300 -80 -100 -80 {lab=iref}
N -300 400 0 400 {lab=vss}
N 0 10 0 60 {lab=nb}
N 0 400 360 400 {lab=vss}
N -560 -560 360 -560 {lab=vdd}
N 360 -250 360 -180 {lab=pb}
N 360 -90 360 -20 {lab=pa}
N -560 -80 -300 -80 {lab=iref}
N -560 400 -300 400 {lab=vss}
N 360 -560 680 -560 {lab=vdd}
N 680 -560 920 -560 {lab=vdd}
N 920 100 920 120 {lab=vbias_d}
N 360 400 920 400 {lab=vss}
N 920 20 920 100 {lab=vbias_d}
N 920 400 1120 400 {lab=vss}
N 920 -250 920 20 {lab=vbias_d}
N 920 -560 1320 -560 {lab=vdd}
N 1320 -270 1320 20 {lab=vcas_d}
N -440 520 -280 520 {lab=vdd}
N -280 520 40 520 {lab=vdd}
N 40 520 360 520 {lab=vdd}
N -280 1140 40 1140 {lab=i_rep}
N 40 1140 360 1140 {lab=i_rep}
N 970 680 970 860 {lab=en}
N 360 520 1050 520 {lab=vdd}
N -440 1200 1050 1200 {lab=vss}
N 1050 710 1050 860 {lab=enb}
N 1450 680 1450 860 {lab=ib0}
N 1050 520 1530 520 {lab=vdd}
N 1050 1200 1530 1200 {lab=vss}
N 1530 710 1530 860 {lab=ib0b}
N 1930 680 1930 860 {lab=ib1}
N 2010 710 2010 860 {lab=ib1b}
N 2220 -480 2220 -450 {lab=pa}
N 2220 -420 2300 -420 {lab=vdd}
N 2220 -390 2220 -330 {lab=mx}
N 2220 -300 2300 -300 {lab=vdd}
N 2220 -270 2220 -190 {lab=pc}
N 2220 -160 2300 -160 {lab=vss}
N 2220 -130 2220 -80 {lab=vss}
N 2920 -480 2920 -450 {lab=vdd}
N 2920 -420 3000 -420 {lab=vdd}
N 2920 -390 2920 -330 {lab=nc}
N 2920 -300 3000 -300 {lab=vss}
N 2920 -270 2920 -190 {lab=my}
N 2920 -160 3000 -160 {lab=vss}
N 2920 -130 2920 -80 {lab=iref}
C {devices/iopin.sym} -560 -80 0 1 {name=p1 lab=iref}
C {devices/iopin.sym} 850 860 0 1 {name=p2 lab=en}
C {devices/iopin.sym} 1330 860 0 1 {name=p3 lab=ib0}
C {devices/iopin.sym} 1810 860 0 1 {name=p4 lab=ib1}
C {devices/iopin.sym} 520 1140 0 0 {name=p5 lab=i_rep}
C {devices/iopin.sym} 1720 20 0 0 {name=p6 lab=i_tail}
C {devices/iopin.sym} 800 20 0 1 {name=p7 lab=vbias_d}
C {devices/iopin.sym} 1420 20 0 0 {name=p8 lab=vcas_d}
C {devices/iopin.sym} -560 -560 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -560 400 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1030 680 0 0 {name=Mi0p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1030 1040 0 0 {name=Mi0n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1510 680 0 0 {name=Mi1p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1510 1040 0 0 {name=Mi1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1990 680 0 0 {name=Mi2p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1990 1040 0 0 {name=Mi2n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 300 0 1 {name=Mn0 l=8u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 140 0 0 {name=Mnc0 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -20 0 0 {name=Rn w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 300 0 0 {name=Mn1 l=8u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 140 0 0 {name=Mnc1 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 220 0 0 {name=Msr l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -440 0 1 {name=Mp0 l=2u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -280 0 0 {name=Mpc0 l=1u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 360 -120 0 0 {name=Rp w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -300 0 0 {name=Msp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 640 0 0 {name=Mp1 l=2u w=192u ng=96 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 800 0 0 {name=Mpc1 l=1u w=192u ng=96 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 640 0 0 {name=Mp2 l=2u w=96u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 800 0 0 {name=Mpc2 l=1u w=96u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 960 0 0 {name=Msw0 l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 640 0 0 {name=Mp3 l=2u w=192u ng=96 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 800 0 0 {name=Mpc3 l=1u w=192u ng=96 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 960 0 0 {name=Msw1 l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -440 0 0 {name=Mp4 l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -280 0 0 {name=Mpc4 l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -440 0 0 {name=Mp5 l=2u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -280 0 0 {name=Mpc5 l=1u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 260 0 0 {name=Md l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 180 0 0 {name=Msd l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=Msc l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1320 -300 0 0 {name=Rc1 w=1e-6 l=39e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1320 200 0 0 {name=Rc2 w=1e-6 l=66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l1 lab=n0}
C {devices/lab_pin.sym} 80 140 2 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 0 35 0 0 {name=l3 lab=nb}
C {devices/lab_pin.sym} 360 220 2 0 {name=l4 lab=n1}
C {devices/lab_pin.sym} 440 140 2 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 360 -360 0 0 {name=l6 lab=p0}
C {devices/lab_pin.sym} 440 -280 2 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 520 -300 2 0 {name=l8 lab=pb}
C {devices/lab_pin.sym} 360 40 2 0 {name=l9 lab=pa}
C {devices/lab_pin.sym} -340 220 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l11 lab=en}
C {devices/lab_pin.sym} 880 -440 0 0 {name=l12 lab=pb}
C {devices/lab_pin.sym} 920 -360 2 0 {name=l13 lab=p5}
C {devices/lab_pin.sym} 880 -280 0 0 {name=l14 lab=pc}
C {devices/lab_pin.sym} 1000 -280 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1080 180 0 0 {name=l16 lab=enb}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} 1320 250 2 0 {name=l18 lab=dt}
C {devices/lab_pin.sym} 1580 -440 0 0 {name=l19 lab=pb}
C {devices/lab_pin.sym} 1620 -360 2 0 {name=l20 lab=p4}
C {devices/lab_pin.sym} 1580 -280 0 0 {name=l21 lab=pc}
C {devices/lab_pin.sym} 1700 -280 2 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} -440 520 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -440 1200 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} -320 640 0 0 {name=l25 lab=pb}
C {devices/lab_pin.sym} -280 720 2 0 {name=l26 lab=p2}
C {devices/lab_pin.sym} -320 800 0 0 {name=l27 lab=pa}
C {devices/lab_pin.sym} -200 800 2 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 0 640 0 0 {name=l29 lab=pb}
C {devices/lab_pin.sym} 40 720 2 0 {name=l30 lab=p3}
C {devices/lab_pin.sym} 0 800 0 0 {name=l31 lab=pa}
C {devices/lab_pin.sym} 120 800 2 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 320 640 0 0 {name=l33 lab=pb}
C {devices/lab_pin.sym} 360 720 2 0 {name=l34 lab=p1}
C {devices/lab_pin.sym} 320 800 0 0 {name=l35 lab=pa}
C {devices/lab_pin.sym} 440 800 2 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} -280 880 2 0 {name=l37 lab=r0}
C {devices/lab_pin.sym} -320 960 0 0 {name=l38 lab=ib0b}
C {devices/lab_pin.sym} -200 960 2 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 40 880 2 0 {name=l40 lab=r1}
C {devices/lab_pin.sym} 0 960 0 0 {name=l41 lab=ib1b}
C {devices/lab_pin.sym} 120 960 2 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1170 860 2 0 {name=l43 lab=enb}
C {devices/lab_pin.sym} 1650 860 2 0 {name=l44 lab=ib0b}
C {devices/lab_pin.sym} 2130 860 2 0 {name=l45 lab=ib1b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -420 0 0 {name=Mxa l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -300 0 0 {name=Mxb l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -160 0 0 {name=Mpk l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -420 0 0 {name=Mnk l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -300 0 0 {name=Myb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -160 0 0 {name=Mya l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 140 0 0 {name=l46 lab=nc}
C {devices/lab_pin.sym} 2220 -480 0 0 {name=l47 lab=pa}
C {devices/lab_pin.sym} 2180 -420 0 0 {name=l48 lab=enb}
C {devices/lab_pin.sym} 2300 -420 2 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2220 -360 0 0 {name=l50 lab=mx}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 2300 -300 2 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l53 lab=pc}
C {devices/lab_pin.sym} 2180 -160 0 0 {name=l54 lab=enb}
C {devices/lab_pin.sym} 2300 -160 2 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2220 -80 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 2920 -480 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2880 -420 0 0 {name=l58 lab=en}
C {devices/lab_pin.sym} 3000 -420 2 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2920 -360 0 0 {name=l60 lab=nc}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 3000 -300 2 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2920 -230 0 0 {name=l63 lab=my}
C {devices/lab_pin.sym} 2880 -160 0 0 {name=l64 lab=en}
C {devices/lab_pin.sym} 3000 -160 2 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2920 -80 0 0 {name=l66 lab=iref}
