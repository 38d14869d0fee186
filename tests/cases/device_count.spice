* Two-level netlist for the device count
.subckt leaf a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=4 m=4
XM2 a b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15
+ W=2 nf=1 mult=1 m=1
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
.subckt upper in out vdd vss
x1 in mid vdd vss leaf
x2 mid out vdd vss leaf
cw_mid mid vss 5f
XR1 out vss vss sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
.ends upper
.subckt broken in vdd vss
x1 in vdd vss nosuchcell
.ends
