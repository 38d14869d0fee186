* Strobe tracking ring

.subckt rx_ring en code7 code6 code5 code4 code3 code2 code1 code0 out vdd vss

* Ring: the enable gate closes one replica strobe line
xgate en back ring en_n vdd vss rx_ring_gate
xline ring code7 code6 code5 code4 code3 code2 code1 code0 back back_n vdd vss rx_delay

* Replica strobe loads, two StrongARM clocks and 100 um of wire on each output
xload_a back vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1
xload_b back_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1

* Divide by eight to under 100 MHz for the logic, the first divider on back_n as on every strobe line
xhalf back_n en_n half half_n vdd vss rx_div2
xquarter half en_n quarter quarter_n vdd vss rx_div2
xeighth quarter en_n out eighth_n vdd vss rx_div2

.ends rx_ring
