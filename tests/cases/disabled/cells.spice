.subckt driver out vdd vss
Xm2 out vdd mid vss sg13_hv_nmos w=30u l=0.45u ng=6 m=1
Xm1 mid vss vss vss sg13_hv_nmos w=30u l=0.45u ng=6 m=1
XRb out vdd vss rppd w=1u l=5u b=0 m=1
.ends driver

.subckt output_stage out vdd vss
* lower device on a continuation line
Xm4 out vdd mid vss sg13_hv_nmos w=30u l=0.45u ng=6 m=1
Xm3 mid vss
+ vss vss sg13_hv_nmos w=30u l=0.45u ng=6 m=1
XCg vdd vss cap_cmim w=57.7u l=57.7u
XESD vdd out vss diodevdd_2kv
.ends output_stage

.subckt replica vdd vss
Xmr mid vss vss vss sg13_hv_nmos w=30u l=0.45u ng=6 m=1
.ends replica

.subckt bias en vdd vss
XMi0p enb en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMi0n enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends bias
