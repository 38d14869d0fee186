Reicoil crosstalk testbench

* Kit models at the corner, leaf cells and the channel
.include "@HEADER@"
.include "@NETLIST@"
@UPPER@

* Run settings
@PARAMETERS@

* Shaper and bridge of one transmit lane, with the wire loads of tx_lane
.subckt tx_drive serial ibias coil_p coil_n vdd vss
cw_serial serial vss 4f  $ 20 um to the shaper
xshaper serial ibias p1 p2 p3 p4 n1 n2 n3 n4 vdd vss tx_pulse
xbridge p1 p2 p3 p4 n1 n2 n3 n4 ibias coil_p coil_n vdd vss tx_bridge
cw_p1 p1 vss 4f  $ 20 um shaper to bridge
cw_p2 p2 vss 4f  $ 20 um shaper to bridge
cw_p3 p3 vss 4f  $ 20 um shaper to bridge
cw_p4 p4 vss 4f  $ 20 um shaper to bridge
cw_n1 n1 vss 4f  $ 20 um shaper to bridge
cw_n2 n2 vss 4f  $ 20 um shaper to bridge
cw_n3 n3 vss 4f  $ 20 um shaper to bridge
cw_n4 n4 vss 4f  $ 20 um shaper to bridge
.ends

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

* Transmit clock from the clock generator
vclock800 clock800_source 0 pulse(0 {vdd} {phase800} {edge} {edge} {ui - edge} {2 * ui})
rclock800 clock800_source clk800 50

* TX die bias, ibias_rx left as its own diode
xtx_bias ibias_tx tx_spare tx_clock_spare vdd_tx 0 bias_gen

* Victim and neighbour a, each from the last serialiser stage of its lane
* The earlier stages only choose which data input leads, so they are left out to save run time.
xmux_victim victim_first victim_second clk800 victim_serial vdd_tx 0 tx_mux2
xtx_victim victim_serial ibias_tx v_tx_p v_tx_n vdd_tx 0 tx_drive
xmux_a aggressor_first aggressor_second clk800 aggressor_serial vdd_tx 0 tx_mux2
xtx_a aggressor_serial ibias_tx a_tx_p a_tx_n vdd_tx 0 tx_drive

* Start the held latch of each last stage at 0
* That latch holds while clk800 is low, so at the operating point it can come up at 1 and send a
* pulse at the first clock edge, which would still ring on the victim when the aggressor is measured.
.ic v(xmux_victim.late_d1)=0 v(xmux_a.late_d1)=0

* Neighbour b, idle
xtx_b quiet ibias_tx b_tx_p b_tx_n vdd_tx 0 tx_drive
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

* Data of the victim and neighbour a
@STIMULUS@

@CONTROL@

.end
