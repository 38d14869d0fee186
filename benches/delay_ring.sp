* Strobe tracking ring bench
.include "@HEADER@"
.include "@NETLIST@"
.include "@RING@"
.param supply = @SUPPLY@

* Supply of the ring alone
vsupply vdd 0 {supply}

* Enable from the logic through a flop's output resistance
venable enable_source 0 pwl(0 0 0.2n 0 0.25n {supply})
rsource enable_source en 2k

* Static code from the logic
vcode7 code7 0 0
vcode6 code6 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* Ring under test
xring en code7 code6 code5 code4 code3 code2 code1 code0 out vdd 0 rx_ring

* Stand-in for the clock input of the logic's counter and 200 um of wire
xcount_n 0 out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=2 m=2
xcount_p vdd out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 mult=2 m=2
cw_out out 0 40f

.control
set num_threads=1
@CONTROL@
.endc
.end
