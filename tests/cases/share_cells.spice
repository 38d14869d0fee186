* Cells for the shared-result tests
.subckt top in out vdd vss
xfirst in middle vdd vss inner
xsecond middle out vdd vss inner width=2
xdevice out vss vss vss sky130_fd_pr__nfet_01v8 l=0.15
+ w=1
.ends top

.subckt inner a b vdd vss
xbuffer a b vdd vss
+ leaf
.ends inner

.subckt leaf a b vdd vss
r1 a b 1k
.ends leaf

.subckt unused a b
r1 a b 2k
.ends unused
