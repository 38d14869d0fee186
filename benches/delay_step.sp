* Strobe delay line code step bench
.include "@HEADER@"
.include "@NETLIST@"
.param supply = @SUPPLY@

* Supply of the line and its retiming
vsupply vdd 0 {supply}

* Restored clock through the restorer's output resistance and its share of the strobe wire
vclock clock 0 pulse(0 {supply} 0.1n 50p 50p 575p 1.25n)
rsource clock in 200
cw_in in 0 25f

* Divider reset, released before the first strobe edge
vreset reset 0 pwl(0 {supply} 0.3n {supply} 0.35n 0)

* Code from the logic, 127 until the step and 128 after it
@CODES@

* Retime each code bit on the falling edge of the strobe divided by two, then buffer it to its switches
xhalf out_n reset half half_n vdd 0 rx_div2
@RETIME@

* Line under test
xline in code7 code6 code5 code4 code3 code2 code1 code0 out out_n vdd 0 rx_delay

* Stand-ins for the clock inputs of two StrongARMs on each strobe, a tail and four precharge devices each
xa_tail 0 out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.75 nf=1 ad=1.96 as=1.96 pd=14.08 ps=14.08 mult=2 m=2
xa_reset vdd out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 mult=8 m=8
xb_tail 0 out_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.75 nf=1 ad=1.96 as=1.96 pd=14.08 ps=14.08 mult=2 m=2
xb_reset vdd out_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 mult=8 m=8

* Stand-ins for the retimer's clock input on out_n, and for the divider's and the retimer's on out
xretimer_foot 0 out_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=2 m=2
xretimer_inverter 0 out_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=1 m=1
xretimer_clock vdd out_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 mult=1 m=1
xretimer_precharge vdd out_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 mult=2 m=2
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
