* two 30 um cells of one half, drawn finger by finger, with a dummy and a reversed finger
.subckt pair g d s vss
X0 vss vss vss vss sg13_hv_nmos ad=1.7p pd=10.68u as=1.1n ps=3.8m w=5u l=0.45u pre_layout=0
X1 d g s vss sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.45u pre_layout=0
X2 d g s vss sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.45u pre_layout=0
X3 d g s vss sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.45u pre_layout=0
X4 d g s vss sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.45u pre_layout=0
X5 d g s vss sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.45u pre_layout=0
X6 d g s vss sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.45u pre_layout=0
X7 d g s vss sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.45u pre_layout=0
X8 d g s vss sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.45u pre_layout=0
X9 d g s vss sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.45u pre_layout=0
X10 d g s vss sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.45u pre_layout=0
X11 d g s vss sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.45u pre_layout=0
X12 s g d vss sg13_hv_nmos ad=2p pd=6u as=1p ps=5u w=5u l=0.45u pre_layout=0
X13 g s vss rppd l=6u w=2u b=0
Cw0 d vss 3.5e-14
.ends
