Reicoil pulse testbench

* Kit models at the corner, leaf cells and the channel
.include "@HEADER@"
.include "@NETLIST@"
@UPPER@

* Run settings
@PARAMETERS@

* Supplies, one for each block whose charge is counted
vbias vdd_bias 0 {vdd}
vdll vdd_dll 0 {vdd}
vmux vdd_mux 0 {vdd}
vshaper vdd_shaper 0 {vdd}
vbridge vdd_bridge 0 {vdd}
vrx vdd_rx 0 {vdd}

* Serialiser clock from the clock generator
vclock800 clock800_source 0 pulse(0 {vdd} {phase800} {edge} {edge} {ui - edge} {2 * ui})
rclock800 clock800_source clk800 50

* TX die bias, ibias_rx left as its own diode
xbias ibias_tx bias_spare bias_clock_spare vdd_bias 0 bias_gen

* Last serialiser stages, on time and one and two UI late
xmux d0 d1 clk800 serial vdd_mux 0 tx_mux2
xmux_late1 late1_d0 late1_d1 clk800 late1 vdd_mux 0 tx_mux2
xmux_late2 late2_d0 late2_d1 clk800 late2 vdd_mux 0 tx_mux2
cw_serial serial 0 4f  $ 20 um to the shaper
cw_late1 late1 0 4f  $ 20 um to the shaper
cw_late2 late2 0 4f  $ 20 um to the shaper

* Start the held latch of each last stage at 0
* That latch holds while clk800 is low, so at the operating point it can come up at 1 and send a
* pulse at the first clock edge.
.ic v(xmux.late_d1)=0 v(xmux_late1.late_d1)=0 v(xmux_late2.late_d1)=0

* Delay-locked bias of the shapers, started at the lock of its own run
* The other 24 shapers of the die load vctl with their current-copy gates.
xdll clk800 0 0 ibias_tx vctl dll_lock vdd_dll 0 tx_dll
cshapers vctl 0 3.8p  $ 24 shapers' copy gates, 0.16 pF each
@START@

* Shapers and bridge, as in tx_taps_drive but with the bridge on its own supply
xshaper serial vctl p1 p2 p3 p4 n1 n2 n3 n4 vdd_shaper 0 tx_pulse
xshaper_tap1 late1 vctl a1 a2 a3 a4 b1 b2 b3 b4 vdd_shaper 0 tx_pulse
xshaper_tap2 late2 vctl c1 c2 c3 c4 e1 e2 e3 e4 vdd_shaper 0 tx_pulse
xbridge p1 p2 p3 p4 n1 n2 n3 n4
+ a1 a2 a3 a4 b1 b2 b3 b4 tap1_s tap1_3 tap1_2 tap1_1 tap1_0
+ c1 c2 c3 c4 e1 e2 e3 e4 tap2_s tap2_3 tap2_2 tap2_1 tap2_0
+ ibias_tx coil_p coil_n vdd_bridge 0 tx_bridge
cw_p1 p1 0 4f  $ 20 um shaper to bridge
cw_p2 p2 0 4f  $ 20 um shaper to bridge
cw_p3 p3 0 4f  $ 20 um shaper to bridge
cw_p4 p4 0 4f  $ 20 um shaper to bridge
cw_n1 n1 0 4f  $ 20 um shaper to bridge
cw_n2 n2 0 4f  $ 20 um shaper to bridge
cw_n3 n3 0 4f  $ 20 um shaper to bridge
cw_n4 n4 0 4f  $ 20 um shaper to bridge
cw_a1 a1 0 6f  $ 30 um tap shaper to bridge
cw_a2 a2 0 6f  $ 30 um tap shaper to bridge
cw_a3 a3 0 6f  $ 30 um tap shaper to bridge
cw_a4 a4 0 6f  $ 30 um tap shaper to bridge
cw_b1 b1 0 6f  $ 30 um tap shaper to bridge
cw_b2 b2 0 6f  $ 30 um tap shaper to bridge
cw_b3 b3 0 6f  $ 30 um tap shaper to bridge
cw_b4 b4 0 6f  $ 30 um tap shaper to bridge
cw_c1 c1 0 6f  $ 30 um tap shaper to bridge
cw_c2 c2 0 6f  $ 30 um tap shaper to bridge
cw_c3 c3 0 6f  $ 30 um tap shaper to bridge
cw_c4 c4 0 6f  $ 30 um tap shaper to bridge
cw_e1 e1 0 6f  $ 30 um tap shaper to bridge
cw_e2 e2 0 6f  $ 30 um tap shaper to bridge
cw_e3 e3 0 6f  $ 30 um tap shaper to bridge
cw_e4 e4 0 6f  $ 30 um tap shaper to bridge

* Tap codes
@TAPS@

* Coil current probe at coil_p
vcoil coil_p tx_p 0

* Channel and receive termination
xlink tx_p coil_n rx_p rx_n channel_link
xend rx_p rx_n vcm vdd_rx 0 rx_bias

* RX die bias, ibias_tx left as its own diode
xrx_bias rx_spare ibias_rx rx_clock_spare vdd_rx 0 bias_gen

* Preamplifier and the StrongARM inputs on its outputs
* The StrongARM is not among this bench's cells, so each of its inputs is held by its input
* capacitance averaged over a strobe period, 4.7 fF at tt in a run of rx_strongarm alone.
xpreamp rx_p rx_n sample_p sample_n ibias_rx vdd_rx 0 rx_preamp
cw_sample_p sample_p 0 20f  $ 100 um to four StrongARM inputs
cw_sample_n sample_n 0 20f  $ 100 um to four StrongARM inputs
c_strongarm_p sample_p 0 19f  $ four StrongARM inputs
c_strongarm_n sample_n 0 19f  $ four StrongARM inputs

* Data of the serialiser stages
@STIMULUS@

@CONTROL@

.end
