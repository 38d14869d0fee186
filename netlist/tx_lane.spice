* Transmit lane with two post-cursor taps, one data bit
* vctl comes from the die's tx_dll; ibridge is the bridge's reference current from bias_gen.
* A tap code c from -15 to +15 is tapN_s high for a negative c and |c| on tapN_3..tapN_0. A positive
* code sends the tap pulse with the polarity of the main pulse of the edge it follows, one step being
* 1.3 % of the main current. The register defaults are 0 on both taps.

* Shapers and bridge
* The three shapers are alike and take the same control voltage from tx_dll, so each tap fires the
* main pulse's shape.
.subckt tx_taps_drive serial late1 late2 vctl ibridge
+ tap1_s tap1_3 tap1_2 tap1_1 tap1_0 tap2_s tap2_3 tap2_2 tap2_1 tap2_0 coil_p coil_n vdd vss
xshaper serial vctl p1 p2 p3 p4 n1 n2 n3 n4 vdd vss tx_pulse
xshaper_tap1 late1 vctl a1 a2 a3 a4 b1 b2 b3 b4 vdd vss tx_pulse
xshaper_tap2 late2 vctl c1 c2 c3 c4 e1 e2 e3 e4 vdd vss tx_pulse
xbridge p1 p2 p3 p4 n1 n2 n3 n4
+ a1 a2 a3 a4 b1 b2 b3 b4 tap1_s tap1_3 tap1_2 tap1_1 tap1_0
+ c1 c2 c3 c4 e1 e2 e3 e4 tap2_s tap2_3 tap2_2 tap2_1 tap2_0
+ ibridge coil_p coil_n vdd vss tx_bridge
cw_p1 p1 vss 4f  $ 20 um shaper to bridge
cw_p2 p2 vss 4f  $ 20 um shaper to bridge
cw_p3 p3 vss 4f  $ 20 um shaper to bridge
cw_p4 p4 vss 4f  $ 20 um shaper to bridge
cw_n1 n1 vss 4f  $ 20 um shaper to bridge
cw_n2 n2 vss 4f  $ 20 um shaper to bridge
cw_n3 n3 vss 4f  $ 20 um shaper to bridge
cw_n4 n4 vss 4f  $ 20 um shaper to bridge
cw_a1 a1 vss 6f  $ 30 um tap shaper to bridge
cw_a2 a2 vss 6f  $ 30 um tap shaper to bridge
cw_a3 a3 vss 6f  $ 30 um tap shaper to bridge
cw_a4 a4 vss 6f  $ 30 um tap shaper to bridge
cw_b1 b1 vss 6f  $ 30 um tap shaper to bridge
cw_b2 b2 vss 6f  $ 30 um tap shaper to bridge
cw_b3 b3 vss 6f  $ 30 um tap shaper to bridge
cw_b4 b4 vss 6f  $ 30 um tap shaper to bridge
cw_c1 c1 vss 6f  $ 30 um tap shaper to bridge
cw_c2 c2 vss 6f  $ 30 um tap shaper to bridge
cw_c3 c3 vss 6f  $ 30 um tap shaper to bridge
cw_c4 c4 vss 6f  $ 30 um tap shaper to bridge
cw_e1 e1 vss 6f  $ 30 um tap shaper to bridge
cw_e2 e2 vss 6f  $ 30 um tap shaper to bridge
cw_e3 e3 vss 6f  $ 30 um tap shaper to bridge
cw_e4 e4 vss 6f  $ 30 um tap shaper to bridge
.ends tx_taps_drive

.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 clk200 clk400 clk800 vctl ibridge
+ tap1_s tap1_3 tap1_2 tap1_1 tap1_0 tap2_s tap2_3 tap2_2 tap2_1 tap2_0 coil_p coil_n vdd vss

* Serialise 8:4 at 200 MHz
* The tree leaves the inputs in the order 0 4 2 6 1 5 3 7 within a word.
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
cw_even even vss 9f  $ 45 um to three muxes
cw_odd odd vss 9f  $ 45 um to three muxes

* Hold each half-rate stream for one 800 MHz period
* A mux with both inputs tied passes its input sampled on the rising clk800 edge for a whole period.
xhold_even even even clk800 even_held vdd vss tx_mux2
xhold_odd odd odd clk800 odd_held vdd vss tx_mux2
cw_even_held even_held vss 5f  $ 25 um between muxes
cw_odd_held odd_held vss 5f  $ 25 um between muxes

* Serialise 2:1 at 800 MHz, on time and one and two UI late
* One UI late sends the previous period's odd bit first and then this period's even bit.
xmux_final even odd clk800 serial vdd vss tx_mux2
xmux_late1 odd_held even clk800 late1 vdd vss tx_mux2
xmux_late2 even_held odd_held clk800 late2 vdd vss tx_mux2
cw_serial serial vss 4f  $ 20 um to the shaper
cw_late1 late1 vss 4f  $ 20 um to the shaper
cw_late2 late2 vss 4f  $ 20 um to the shaper

* Shape the pulses and drive the die coil
xdrive serial late1 late2 vctl ibridge
+ tap1_s tap1_3 tap1_2 tap1_1 tap1_0 tap2_s tap2_3 tap2_2 tap2_1 tap2_0 coil_p coil_n vdd vss tx_taps_drive

.ends tx_lane
