* Strobe delay line bench
.include "@HEADER@"
.include "@NETLIST@"
.param supply = @SUPPLY@

* Supply of the line alone
vsupply vdd 0 {supply}

* Restored clock through the restorer's output resistance and its share of the strobe wire
vclock clock 0 @SOURCE@
rsource clock in 200
cw_in in 0 25f

* Static code from the logic
vcode7 code7 0 0
vcode6 code6 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* Line under test
xline in code7 code6 code5 code4 code3 code2 code1 code0 out out_n vdd 0 rx_delay

* Stand-ins for the clock inputs of two StrongARMs on each strobe, a tail and four precharge devices each
xa_tail 0 out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.75 nf=1 ad=1.96 as=1.96 pd=14.08 ps=14.08 mult=2 m=2
xa_reset vdd out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 mult=8 m=8
xb_tail 0 out_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.75 nf=1 ad=1.96 as=1.96 pd=14.08 ps=14.08 mult=2 m=2
xb_reset vdd out_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 mult=8 m=8

* Stand-ins for the clock inputs of the divider and the retimer on each strobe, as the lane balances them
xdivider_foot 0 out_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=4 m=4
xdivider_inverter 0 out_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=1 m=1
xdivider_clock vdd out_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 mult=2 m=2
xdivider_precharge vdd out_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 mult=3 m=3
xbalance_foot 0 out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=4 m=4
xbalance_inverter 0 out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=1 m=1
xbalance_clock vdd out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 mult=2 m=2
xbalance_precharge vdd out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 mult=3 m=3

* Strobe wires, 100 um each
cw_out out 0 20f
cw_out_n out_n 0 20f

.control
set num_threads=1
@CONTROL@
.endc
.end
