* Transmit lane of the forwarded clock
* The clock lane sends 1010 with its tap codes at 0, so it has no tap shapers. Its bridge is the data
* lane's tx_bridge with the tap windows and codes held low, at half the data lane's current from
* bias_gen's clock output.
* Its shaper takes the same control voltage from the die's tx_dll as the data lanes', so the
* clock's pulses keep the data pulses' edges at every corner.

.subckt tx_lane_clock d0 d1 d2 d3 d4 d5 d6 d7 clk200 clk400 clk800 vctl ibridge coil_p coil_n vdd vss

* Serialise 8:4 at 200 MHz, as in tx_lane, so the clock leaves with the data's latency
xmux01 d0 d1 clk200 s01 vdd vss tx_mux2
xmux23 d2 d3 clk200 s23 vdd vss tx_mux2
xmux45 d4 d5 clk200 s45 vdd vss tx_mux2
xmux67 d6 d7 clk200 s67 vdd vss tx_mux2
cw_s01 s01 vss 5f  $ 25 um between muxes
cw_s23 s23 vss 5f  $ 25 um between muxes
cw_s45 s45 vss 5f  $ 25 um between muxes
cw_s67 s67 vss 5f  $ 25 um between muxes

* Serialise 4:2 at 400 MHz
xmux_even s01 s23 clk400 even vdd vss tx_mux2
xmux_odd s45 s67 clk400 odd vdd vss tx_mux2
cw_even even vss 5f  $ 25 um between muxes
cw_odd odd vss 5f  $ 25 um between muxes

* Serialise 2:1 at 800 MHz
xmux_final even odd clk800 serial vdd vss tx_mux2
cw_serial serial vss 4f  $ 20 um to the shaper

* Shape the pulse and drive the die coil
xshaper serial vctl p1 p2 p3 p4 n1 n2 n3 n4 vdd vss tx_pulse
xbridge p1 p2 p3 p4 n1 n2 n3 n4
+ vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss
+ ibridge coil_p coil_n vdd vss tx_bridge
cw_p1 p1 vss 4f  $ 20 um shaper to bridge
cw_p2 p2 vss 4f  $ 20 um shaper to bridge
cw_p3 p3 vss 4f  $ 20 um shaper to bridge
cw_p4 p4 vss 4f  $ 20 um shaper to bridge
cw_n1 n1 vss 4f  $ 20 um shaper to bridge
cw_n2 n2 vss 4f  $ 20 um shaper to bridge
cw_n3 n3 vss 4f  $ 20 um shaper to bridge
cw_n4 n4 vss 4f  $ 20 um shaper to bridge

.ends tx_lane_clock
