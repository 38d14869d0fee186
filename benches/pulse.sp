Reicoil pulse testbench

* Kit models at the corner, leaf cells and the channel
.include "@HEADER@"
.include "@NETLIST@"
@UPPER@

* Run settings
@PARAMETERS@

* Supplies, one for each block whose charge is counted
vbias vdd_bias 0 {vdd}
vmux vdd_mux 0 {vdd}
vshaper vdd_shaper 0 {vdd}
vbridge vdd_bridge 0 {vdd}
vrx vdd_rx 0 {vdd}

* Serialiser clock from the clock generator
vclock800 clock800_source 0 pulse(0 {vdd} {phase800} {edge} {edge} {ui - edge} {2 * ui})
rclock800 clock800_source clk800 50

* TX die bias, ibias_rx left as its own diode
xbias ibias_tx bias_spare bias_clock_spare vdd_bias 0 bias_gen

* Last serialiser stage
xmux d0 d1 clk800 serial vdd_mux 0 tx_mux2
cw_serial serial 0 4f  $ 20 um to the shaper

* Shaper and bridge
xshaper serial ibias_tx p1 p2 p3 p4 n1 n2 n3 n4 vdd_shaper 0 tx_pulse
xbridge p1 p2 p3 p4 n1 n2 n3 n4 ibias_tx coil_p coil_n vdd_bridge 0 tx_bridge
cw_p1 p1 0 4f  $ 20 um shaper to bridge
cw_p2 p2 0 4f  $ 20 um shaper to bridge
cw_p3 p3 0 4f  $ 20 um shaper to bridge
cw_p4 p4 0 4f  $ 20 um shaper to bridge
cw_n1 n1 0 4f  $ 20 um shaper to bridge
cw_n2 n2 0 4f  $ 20 um shaper to bridge
cw_n3 n3 0 4f  $ 20 um shaper to bridge
cw_n4 n4 0 4f  $ 20 um shaper to bridge

* Coil current probe at coil_p
vcoil coil_p tx_p 0

* Channel and receive termination
xlink tx_p coil_n rx_p rx_n channel_link
xend rx_p rx_n vcm vdd_rx 0 rx_bias

* Data of the serialiser stage
@STIMULUS@

@CONTROL@

.end
