Reicoil crosstalk testbench

* Kit models at the corner, leaf cells and the channel
.include "@HEADER@"
.include "@NETLIST@"
@UPPER@

* Run settings
@PARAMETERS@

* Receive front end of one lane
.subckt rx_front coil_p coil_n ibias vdd vss
xtermination coil_p coil_n vcm vdd vss rx_bias
xpreamp coil_p coil_n sample_p sample_n ibias vdd vss rx_preamp
cw_sample_p sample_p vss 20f  $ 100 um to four StrongARM inputs
cw_sample_n sample_n vss 20f  $ 100 um to four StrongARM inputs

* Four StrongARM inputs on each preamp output
* The StrongARM is not among this bench's cells, so each of its inputs is held by its input
* capacitance averaged over a strobe period, 4.7 fF at tt in a run of rx_strongarm alone.
c_strongarm_p sample_p vss 19f  $ four StrongARM inputs
c_strongarm_n sample_n vss 19f  $ four StrongARM inputs
.ends

* Supplies of the two dies
vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd}

* Transmit clock phases from the clock generator
vclock800 clock800_source 0 pulse(0 {vdd} {phase800} {edge} {edge} {ui - edge} {2 * ui})
rclock800 clock800_source clk800 50
vclock400 clock400_source 0 pulse(0 {vdd} {phase400} {edge} {edge} {2 * ui - edge} {4 * ui})
rclock400 clock400_source clk400 50
vclock200 clock200_source 0 pulse(0 {vdd} {phase200} {edge} {edge} {4 * ui - edge} {8 * ui})
rclock200 clock200_source clk200 50

* TX die bias, ibias_rx left as its own diode
xtx_bias ibias_tx tx_spare tx_clock_spare vdd_tx 0 bias_gen

* Delay-locked bias of the TX die's shapers, started at the lock of its own run
* The die's other 18 of its 27 shapers load vctl with their current-copy gates.
xdll clk800 0 0 ibias_tx vctl dll_lock vdd_tx 0 tx_dll
cshapers vctl 0 2.88p  $ 18 shapers' copy gates, 0.16 pF each
@START@

* Victim and neighbour a, their tap codes at the register defaults
* The inputs that the serialiser sends first in each pair of UI share one source, and the others
* another, so that neighbour a sends 1010 from its first word.
xtx_victim victim_first victim_first victim_first victim_first victim_second victim_second victim_second
+ victim_second clk200 clk400 clk800 vctl ibias_tx
+ tap1_s tap1_3 tap1_2 tap1_1 tap1_0 tap2_s tap2_3 tap2_2 tap2_1 tap2_0 v_tx_p v_tx_n vdd_tx 0 tx_lane
xtx_a aggressor_first aggressor_first aggressor_first aggressor_first aggressor_second aggressor_second
+ aggressor_second aggressor_second clk200 clk400 clk800 vctl ibias_tx
+ tap1_s tap1_3 tap1_2 tap1_1 tap1_0 tap2_s tap2_3 tap2_2 tap2_1 tap2_0 a_tx_p a_tx_n vdd_tx 0 tx_lane

* Neighbour b, idle
xtx_b quiet quiet quiet quiet quiet quiet quiet quiet clk200 clk400 clk800 vctl ibias_tx
+ tap1_s tap1_3 tap1_2 tap1_1 tap1_0 tap2_s tap2_3 tap2_2 tap2_1 tap2_0 b_tx_p b_tx_n vdd_tx 0 tx_lane
vquiet quiet_source 0 0
rquiet quiet_source quiet 200

* Channels, the coupling of neighbour a set for each run
xrow v_tx_p v_tx_n v_rx_p v_rx_n a_tx_p a_tx_n a_rx_p a_rx_n b_tx_p b_tx_n b_rx_p b_rx_n channel_row

* RX die bias, ibias_tx left as its own diode
xrx_bias rx_spare ibias_rx rx_clock_spare vdd_rx 0 bias_gen

* Receive ends
xrx_victim v_rx_p v_rx_n ibias_rx vdd_rx 0 rx_front
xrx_a a_rx_p a_rx_n ibias_rx vdd_rx 0 rx_front
xrx_b b_rx_p b_rx_n ibias_rx vdd_rx 0 rx_front

* Data of the victim and neighbour a, and the tap codes
@STIMULUS@

@CONTROL@

.end
