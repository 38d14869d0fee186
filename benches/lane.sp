Reicoil lane testbench

* Kit models at the corner, leaf cells and upper levels
.include "@HEADER@"
.include "@NETLIST@"
@UPPER@

* Run settings
@PARAMETERS@

* Supplies, one for each block whose energy is counted
vtx_bias vdd_tx_bias 0 {vdd}
vtx_dll vdd_tx_dll 0 {vdd}
vtx_data vdd_tx_data 0 {vdd}
vtx_clock vdd_tx_clock 0 {vdd}
vrx_bias vdd_rx_bias 0 {vdd}
vrx_data vdd_rx_data 0 {vdd}
vrx_clock vdd_rx_clock 0 {vdd}
vstrobe vdd_strobe 0 {vdd}
vlines vdd_lines 0 {vdd}
vneighbours vdd_neighbours 0 {vdd}

* RX die bias, ibias_tx left as its own diode
xrx_bias rx_spare ibias_rx rx_clock_spare vdd_rx_bias 0 bias_gen

* Divider reset from the logic
vreset reset_source 0 pwl(0 {vdd} {reset_release} {vdd} {reset_release + edge} 0)
rreset reset_source rst 1k

*> section transmit

* Transmit clock phases from the clock generator
vclock800 clock800_source 0 pulse(0 {vdd} {phase800} {edge} {edge} {ui - edge} {2 * ui})
rclock800 clock800_source clk800 50
vclock400 clock400_source 0 pulse(0 {vdd} {phase400} {edge} {edge} {2 * ui - edge} {4 * ui})
rclock400 clock400_source clk400 50
vclock200 clock200_source 0 pulse(0 {vdd} {phase200} {edge} {edge} {4 * ui - edge} {8 * ui})
rclock200 clock200_source clk200_tx 50

* TX die bias, ibias_rx left as its own diode
xtx_bias ibias_tx tx_spare ibias_clock vdd_tx_bias 0 bias_gen

* Delay-locked bias of the TX die's shapers, started at the lock of its own run
* The die's other 23 of its 27 shapers load vctl with their current-copy gates.
xdll clk800 0 0 ibias_tx vctl dll_lock vdd_tx_dll 0 tx_dll
cshapers vctl 0 3.68p  $ 23 shapers' copy gates, 0.16 pF each
@START@

* Victim with its tap codes from the registers, and the forwarded clock
xtx_data d0 d1 d2 d3 d4 d5 d6 d7 clk200_tx clk400 clk800 vctl ibias_tx
+ tap1_s tap1_3 tap1_2 tap1_1 tap1_0 tap2_s tap2_3 tap2_2 tap2_1 tap2_0 v_tx_p v_tx_n vdd_tx_data 0 tx_lane
xtx_clock toggle0 toggle1 toggle2 toggle3 toggle4 toggle5 toggle6 toggle7
+ clk200_tx clk400 clk800 vctl ibias_clock c_tx_drive c_tx_n vdd_tx_clock 0 tx_lane_clock
vclock_sense c_tx_drive c_tx_p 0

* Both neighbours, toggling every UI with the victim's edges
* Each neighbour's TX die coil carries a copy of the clock lane's coil current, which is this
* corner's transistor TX sending 1010 on the victim's clock phases, so both switch with the victim
* and with the same polarity. The clock lane's bridge runs at half the data lane's current, so each
* copy doubles it. The copies cost no devices, where two more transmitters would add a fifth of the
* lane's CPU time. The 10 kohm legs only fix the coil ends' DC level.
fneighbour_a a_tx_n a_tx_p vclock_sense {2 * neighbour_gain}
fneighbour_b b_tx_n b_tx_p vclock_sense {2 * neighbour_gain}
rneighbour_a_p a_tx_p 0 10k
rneighbour_a_n a_tx_n 0 10k
rneighbour_b_p b_tx_p 0 10k
rneighbour_b_n b_tx_n 0 10k

* Channels
xrow v_tx_p v_tx_n v_rx_p v_rx_n a_tx_p a_tx_n a_rx_p a_rx_n b_tx_p b_tx_n b_rx_p b_rx_n channel_row
xlink c_tx_p c_tx_n c_rx_p c_rx_n channel_link

* Neighbour receive ends
xend_a a_rx_p a_rx_n a_vcm vdd_neighbours 0 rx_bias
xend_b b_rx_p b_rx_n b_vcm vdd_neighbours 0 rx_bias

*> section clock_receiver

* Forwarded-clock receiver
xclock c_rx_p c_rx_n ibias_rx strobe vdd_rx_clock 0 rx_clock

* Strobe lines of the seven other bits, loads on rx_clock
* One instance with m=7 stands for seven identical lines with the same input and load, so that
* rx_clock sees all seven inputs at the cost of one line. The lines share the victim's code so that
* their edges add no time points of their own; their energy at the largest code comes from a run
* of one line.
xlines strobe code7 code6 code5 code4 code3 code2 code1 code0 lines_a lines_b vdd_lines 0 rx_delay m=7
cw_lines_a lines_a 0 140f  $ 100 um to two StrongARMs in each of seven bits
cw_lines_b lines_b 0 140f  $ 100 um to two StrongARMs in each of seven bits

*> section clock_end

* Forwarded-clock channel ended in its termination alone, for runs that need no strobe
xend_clock c_rx_p c_rx_n c_vcm vdd_rx_clock 0 rx_bias

*> section lane

* Victim receive lane
xrx v_rx_p v_rx_n strobe ibias_rx rst
+ trim_a_set7 trim_a_set6 trim_a_set5 trim_a_set4 trim_a_set3 trim_a_set2 trim_a_set1 trim_a_set0
+ trim_a_reset7 trim_a_reset6 trim_a_reset5 trim_a_reset4 trim_a_reset3 trim_a_reset2 trim_a_reset1 trim_a_reset0
+ trim_b_set7 trim_b_set6 trim_b_set5 trim_b_set4 trim_b_set3 trim_b_set2 trim_b_set1 trim_b_set0
+ trim_b_reset7 trim_b_reset6 trim_b_reset5 trim_b_reset4 trim_b_reset3 trim_b_reset2 trim_b_reset1 trim_b_reset0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ set7 set6 set5 set4 set3 set2 set1 set0
+ reset_n7 reset_n6 reset_n5 reset_n4 reset_n3 reset_n2 reset_n1 reset_n0
+ clk200 vdd_strobe vdd_rx_data 0 rx_lane

*> section front

* Front end of the victim receive lane
xrx v_rx_p v_rx_n strobe ibias_rx rst
+ trim_a_set7 trim_a_set6 trim_a_set5 trim_a_set4 trim_a_set3 trim_a_set2 trim_a_set1 trim_a_set0
+ trim_a_reset7 trim_a_reset6 trim_a_reset5 trim_a_reset4 trim_a_reset3 trim_a_reset2 trim_a_reset1 trim_a_reset0
+ trim_b_set7 trim_b_set6 trim_b_set5 trim_b_set4 trim_b_set3 trim_b_set2 trim_b_set1 trim_b_set0
+ trim_b_reset7 trim_b_reset6 trim_b_reset5 trim_b_reset4 trim_b_reset3 trim_b_reset2 trim_b_reset1 trim_b_reset0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ a_set a_reset b_set b_reset half half_late quarter quarter_late vdd_strobe vdd_rx_data 0 rx_front

*> section sense

* Sense path of the victim receive lane, with both strobe phases from the bench at the edge rate of
* the strobe line
xrx v_rx_p v_rx_n strobe_a strobe_b ibias_rx
+ trim_a_set7 trim_a_set6 trim_a_set5 trim_a_set4 trim_a_set3 trim_a_set2 trim_a_set1 trim_a_set0
+ trim_a_reset7 trim_a_reset6 trim_a_reset5 trim_a_reset4 trim_a_reset3 trim_a_reset2 trim_a_reset1 trim_a_reset0
+ trim_b_set7 trim_b_set6 trim_b_set5 trim_b_set4 trim_b_set3 trim_b_set2 trim_b_set1 trim_b_set0
+ trim_b_reset7 trim_b_reset6 trim_b_reset5 trim_b_reset4 trim_b_reset3 trim_b_reset2 trim_b_reset1 trim_b_reset0
+ a_set a_reset b_set b_reset vdd_rx_data 0 rx_sense
vstrobe_a strobe_a_source 0 pulse(0 {vdd} {strobe_phase} {strobe_edge} {strobe_edge} {ui - strobe_edge} {2 * ui})
rstrobe_a strobe_a_source strobe_a 100
vstrobe_b strobe_b_source 0 pulse(0 {vdd} {strobe_phase + ui} {strobe_edge} {strobe_edge} {ui - strobe_edge} {2 * ui})
rstrobe_b strobe_b_source strobe_b 100
cw_strobe_a strobe_a 0 20f  $ 100 um to two StrongARMs
cw_strobe_b strobe_b 0 20f  $ 100 um to two StrongARMs

*> section bench_input

* Coil input from the bench source vinput through the die coil resistance
rinput_p input_p v_rx_p 5
rinput_n input_n v_rx_n 5

*> section bench_clock

* Restored clock from the bench
vstrobe_clock strobe_source 0 pulse(0 {vdd} {strobe_phase} {edge} {edge} {ui - edge} {2 * ui})
rstrobe_clock strobe_source strobe 200
cw_strobe strobe 0 200f  $ 1 mm of met3 at 0.2 fF/um

*> section end

* Register levels and data
@STIMULUS@

@CONTROL@

.end
