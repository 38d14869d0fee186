* Strobe tracking ring

.subckt rx_ring en code7 code6 code5 code4 code3 code2 code1 code0 out vdd vss

* Ring: the enable gate closes one replica strobe line
xgate en back ring en_n vdd vss rx_ring_gate
xline ring code7 code6 code5 code4 code3 code2 code1 code0 back back_n vdd vss rx_delay

* Replica strobe loads: the clock inputs of two StrongARMs, a tail and four precharge devices each, and
* 100 um of wire on each output. Gate loads change with supply and temperature as the strobe line's own
* loads do, which a kit capacitor in their place does not.
xload_a_tail vss back vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.75 nf=1 ad=1.96 as=1.96 pd=14.08 ps=14.08 mult=2 m=2
xload_a_reset vdd back vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 mult=8 m=8
cwire_a back vss 20f
xload_b_tail vss back_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.75 nf=1 ad=1.96 as=1.96 pd=14.08 ps=14.08 mult=2 m=2
xload_b_reset vdd back_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 mult=8 m=8
cwire_b back_n vss 20f

* Replica clock gates of a strobe line's divider and retimer on back, and of its retimer on back_n, whose
* divider is the ring's own first divider
xload_a_foot vss back vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=4 m=4
xload_a_inverter vss back vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=1 m=1
xload_a_clock vdd back vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 mult=2 m=2
xload_a_precharge vdd back vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 mult=3 m=3
xload_b_foot vss back_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=2 m=2
xload_b_inverter vss back_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=1 m=1
xload_b_clock vdd back_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 mult=1 m=1
xload_b_precharge vdd back_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 mult=2 m=2

* Divide by eight to under 100 MHz for the logic, the first divider on back_n as on every strobe line
xhalf back_n en_n half half_n vdd vss rx_div2
xquarter half en_n quarter quarter_n vdd vss rx_div2
xeighth quarter en_n out eighth_n vdd vss rx_div2

.ends rx_ring
