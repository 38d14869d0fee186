* Receive lane, one data bit

* Sense path: termination, preamplifier, comparators and their latches
.subckt rx_sense coil_p coil_n strobe_a strobe_b ibias
+ trim_a_set7 trim_a_set6 trim_a_set5 trim_a_set4 trim_a_set3 trim_a_set2 trim_a_set1 trim_a_set0
+ trim_a_reset7 trim_a_reset6 trim_a_reset5 trim_a_reset4 trim_a_reset3 trim_a_reset2 trim_a_reset1 trim_a_reset0
+ trim_b_set7 trim_b_set6 trim_b_set5 trim_b_set4 trim_b_set3 trim_b_set2 trim_b_set1 trim_b_set0
+ trim_b_reset7 trim_b_reset6 trim_b_reset5 trim_b_reset4 trim_b_reset3 trim_b_reset2 trim_b_reset1 trim_b_reset0
+ a_set a_reset b_set b_reset vdd vss

* Termination and input common mode
xtermination coil_p coil_n vcm vdd vss rx_bias

* Preamplifier
xpreamp coil_p coil_n sample_p sample_n ibias vdd vss rx_preamp
cw_sample_p sample_p vss 20f  $ 100 um to four StrongARM inputs
cw_sample_n sample_n vss 20f  $ 100 um to four StrongARM inputs

* Comparators, pair A on the rising strobe edge and pair B on the falling edge
xa_set sample_p sample_n strobe_a trim_a_set7 trim_a_set6 trim_a_set5 trim_a_set4 trim_a_set3 trim_a_set2 trim_a_set1 trim_a_set0 a_set_p a_set_n vdd vss rx_strongarm
xa_reset sample_p sample_n strobe_a trim_a_reset7 trim_a_reset6 trim_a_reset5 trim_a_reset4 trim_a_reset3 trim_a_reset2 trim_a_reset1 trim_a_reset0 a_reset_p a_reset_n vdd vss rx_strongarm
xb_set sample_p sample_n strobe_b trim_b_set7 trim_b_set6 trim_b_set5 trim_b_set4 trim_b_set3 trim_b_set2 trim_b_set1 trim_b_set0 b_set_p b_set_n vdd vss rx_strongarm
xb_reset sample_p sample_n strobe_b trim_b_reset7 trim_b_reset6 trim_b_reset5 trim_b_reset4 trim_b_reset3 trim_b_reset2 trim_b_reset1 trim_b_reset0 b_reset_p b_reset_n vdd vss rx_strongarm

* Decision latches
xlatch_a_set a_set_p a_set_n a_set vdd vss rx_srlatch
xlatch_a_reset a_reset_p a_reset_n a_reset vdd vss rx_srlatch
xlatch_b_set b_set_p b_set_n b_set vdd vss rx_srlatch
xlatch_b_reset b_reset_p b_reset_n b_reset vdd vss rx_srlatch

.ends rx_sense

* Front end: sense path, strobe line and strobe dividers
.subckt rx_front coil_p coil_n strobe ibias rst
+ trim_a_set7 trim_a_set6 trim_a_set5 trim_a_set4 trim_a_set3 trim_a_set2 trim_a_set1 trim_a_set0
+ trim_a_reset7 trim_a_reset6 trim_a_reset5 trim_a_reset4 trim_a_reset3 trim_a_reset2 trim_a_reset1 trim_a_reset0
+ trim_b_set7 trim_b_set6 trim_b_set5 trim_b_set4 trim_b_set3 trim_b_set2 trim_b_set1 trim_b_set0
+ trim_b_reset7 trim_b_reset6 trim_b_reset5 trim_b_reset4 trim_b_reset3 trim_b_reset2 trim_b_reset1 trim_b_reset0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ a_set a_reset b_set b_reset half half_late quarter quarter_late vdd_strobe vdd vss

* Sense path
xsense coil_p coil_n strobe_a strobe_b ibias
+ trim_a_set7 trim_a_set6 trim_a_set5 trim_a_set4 trim_a_set3 trim_a_set2 trim_a_set1 trim_a_set0
+ trim_a_reset7 trim_a_reset6 trim_a_reset5 trim_a_reset4 trim_a_reset3 trim_a_reset2 trim_a_reset1 trim_a_reset0
+ trim_b_set7 trim_b_set6 trim_b_set5 trim_b_set4 trim_b_set3 trim_b_set2 trim_b_set1 trim_b_set0
+ trim_b_reset7 trim_b_reset6 trim_b_reset5 trim_b_reset4 trim_b_reset3 trim_b_reset2 trim_b_reset1 trim_b_reset0
+ a_set a_reset b_set b_reset vdd vss rx_sense

* Strobe line on its own supply
xstrobe strobe code7 code6 code5 code4 code3 code2 code1 code0 strobe_a strobe_b vdd_strobe vss rx_delay
cw_strobe_a strobe_a vss 20f  $ 100 um to two StrongARMs and the replicas
cw_strobe_b strobe_b vss 20f  $ 100 um to two StrongARMs, the divider and the retimer

* Replicas of the divider's and the retimer's clock gates on strobe_a, so that both strobes see equal loads
xbalance_foot vss strobe_a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=4 m=4
xbalance_inverter vss strobe_a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=1 m=1
xbalance_clock vdd strobe_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 mult=2 m=2
xbalance_precharge vdd strobe_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 mult=3 m=3

* Divide the falling strobe edge by two and four
xhalf strobe_b rst half half_n vdd vss rx_div2
xquarter half rst quarter quarter_n vdd vss rx_div2

* Retime the half-rate clock to the rising strobe edge for pair B, and divide it again
* The retimer uses only q1, which samples half on the falling edge of strobe_b, half a strobe
* period after half moved. Its q0 samples on the edge that moves the divider and is left open.
* The second divider of pair B leaves reset with the first, so it keeps half a strobe period
* behind the quarter-rate clock of pair A.
xretime_half half strobe_b half_early half_late vdd vss rx_demux
xquarter_late half_late rst quarter_late quarter_late_n vdd vss rx_div2

.ends rx_front

* Whole bit: front end and the demultiplexer tree to sixteen 200 Mb/s streams
.subckt rx_lane coil_p coil_n strobe ibias rst
+ trim_a_set7 trim_a_set6 trim_a_set5 trim_a_set4 trim_a_set3 trim_a_set2 trim_a_set1 trim_a_set0
+ trim_a_reset7 trim_a_reset6 trim_a_reset5 trim_a_reset4 trim_a_reset3 trim_a_reset2 trim_a_reset1 trim_a_reset0
+ trim_b_set7 trim_b_set6 trim_b_set5 trim_b_set4 trim_b_set3 trim_b_set2 trim_b_set1 trim_b_set0
+ trim_b_reset7 trim_b_reset6 trim_b_reset5 trim_b_reset4 trim_b_reset3 trim_b_reset2 trim_b_reset1 trim_b_reset0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ set7 set6 set5 set4 set3 set2 set1 set0
+ reset_n7 reset_n6 reset_n5 reset_n4 reset_n3 reset_n2 reset_n1 reset_n0
+ clk200 vdd_strobe vdd vss

* Front end
xfront coil_p coil_n strobe ibias rst
+ trim_a_set7 trim_a_set6 trim_a_set5 trim_a_set4 trim_a_set3 trim_a_set2 trim_a_set1 trim_a_set0
+ trim_a_reset7 trim_a_reset6 trim_a_reset5 trim_a_reset4 trim_a_reset3 trim_a_reset2 trim_a_reset1 trim_a_reset0
+ trim_b_set7 trim_b_set6 trim_b_set5 trim_b_set4 trim_b_set3 trim_b_set2 trim_b_set1 trim_b_set0
+ trim_b_reset7 trim_b_reset6 trim_b_reset5 trim_b_reset4 trim_b_reset3 trim_b_reset2 trim_b_reset1 trim_b_reset0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ a_set a_reset b_set b_reset half half_late clk200 quarter_late vdd_strobe vdd vss rx_front

* Demultiplex each decision stream to 400 Mb/s
xsplit_a_set a_set half a_set_even a_set_odd vdd vss rx_demux
xsplit_a_reset a_reset half a_reset_even a_reset_odd vdd vss rx_demux
xsplit_b_set b_set half_late b_set_even b_set_odd vdd vss rx_demux
xsplit_b_reset b_reset half_late b_reset_even b_reset_odd vdd vss rx_demux

* Demultiplex to 200 Mb/s, outputs numbered by UI within the word
* The rising edge of clk200 falls inside the output window of both pairs.
xsplit_a_set_even a_set_even clk200 set0 set4 vdd vss rx_demux
xsplit_a_set_odd a_set_odd clk200 set2 set6 vdd vss rx_demux
xsplit_a_reset_even a_reset_even clk200 reset_n0 reset_n4 vdd vss rx_demux
xsplit_a_reset_odd a_reset_odd clk200 reset_n2 reset_n6 vdd vss rx_demux
xsplit_b_set_even b_set_even quarter_late set1 set5 vdd vss rx_demux
xsplit_b_set_odd b_set_odd quarter_late set3 set7 vdd vss rx_demux
xsplit_b_reset_even b_reset_even quarter_late reset_n1 reset_n5 vdd vss rx_demux
xsplit_b_reset_odd b_reset_odd quarter_late reset_n3 reset_n7 vdd vss rx_demux

* Routing to the logic
cw_set7 set7 vss 10f  $ 50 um to the logic
cw_set6 set6 vss 10f  $ 50 um to the logic
cw_set5 set5 vss 10f  $ 50 um to the logic
cw_set4 set4 vss 10f  $ 50 um to the logic
cw_set3 set3 vss 10f  $ 50 um to the logic
cw_set2 set2 vss 10f  $ 50 um to the logic
cw_set1 set1 vss 10f  $ 50 um to the logic
cw_set0 set0 vss 10f  $ 50 um to the logic
cw_reset_n7 reset_n7 vss 10f  $ 50 um to the logic
cw_reset_n6 reset_n6 vss 10f  $ 50 um to the logic
cw_reset_n5 reset_n5 vss 10f  $ 50 um to the logic
cw_reset_n4 reset_n4 vss 10f  $ 50 um to the logic
cw_reset_n3 reset_n3 vss 10f  $ 50 um to the logic
cw_reset_n2 reset_n2 vss 10f  $ 50 um to the logic
cw_reset_n1 reset_n1 vss 10f  $ 50 um to the logic
cw_reset_n0 reset_n0 vss 10f  $ 50 um to the logic
cw_clk200 clk200 vss 10f  $ 50 um to the logic

.ends rx_lane
