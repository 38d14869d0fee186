Reicoil clock-lane testbench

* Kit models at the corner, leaf cells and upper levels
.include "@HEADER@"
.include "@NETLIST@"
@UPPER@

* Run settings
@PARAMETERS@

* Supplies of the two dies and the strobe lines
vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd}
vlines vdd_lines 0 {vdd}

* Transmit clock phases from the clock generator
vclock800 clock800_source 0 pulse(0 {vdd} {phase800} {edge} {edge} {ui - edge} {2 * ui})
rclock800 clock800_source clk800 50
vclock400 clock400_source 0 pulse(0 {vdd} {phase400} {edge} {edge} {2 * ui - edge} {4 * ui})
rclock400 clock400_source clk400 50
vclock200 clock200_source 0 pulse(0 {vdd} {phase200} {edge} {edge} {4 * ui - edge} {8 * ui})
rclock200 clock200_source clk200 50

* TX die bias, ibias_rx left as its own diode
xtx_bias ibias_tx tx_spare ibias_clock vdd_tx 0 bias_gen

* Delay-locked bias of the TX die's shapers, started at the lock of its own run
* The die's other 24 shapers load vctl with their current-copy gates.
xdll clk800 0 0 ibias_tx vctl dll_lock vdd_tx 0 tx_dll
cshapers vctl 0 3.84p  $ 24 shapers' copy gates, 0.16 pF each
@START@

* Forwarded clock lane
xtx toggle0 toggle1 toggle2 toggle3 toggle4 toggle5 toggle6 toggle7
+ clk200 clk400 clk800 vctl ibias_clock tx_p tx_n vdd_tx 0 tx_lane_clock

* Channel
xlink tx_p tx_n rx_p rx_n channel_link

* RX die bias, ibias_tx left as its own diode
xrx_bias rx_spare ibias_rx rx_clock_spare vdd_rx 0 bias_gen

* Termination and preamplifier
xtermination rx_p rx_n vcm vdd_rx 0 rx_bias
xpreamp rx_p rx_n restore_p restore_n ibias_rx vdd_rx 0 rx_preamp
cw_restore_p restore_p 0 20f  $ 100 um to the rx_hyst input
cw_restore_n restore_n 0 20f  $ 100 um to the rx_hyst input

* Clock restore
xrestore restore_p restore_n strobe ibias_rx vdd_rx 0 rx_hyst
cw_strobe strobe 0 200f  $ 1 mm of met3 at 0.2 fF/um, the run past the eight delay lines

* Eight strobe delay lines as one instance
* One instance with m=8 draws exactly the input current of eight, because all eight share the
* strobe input and their own supply. The code loads only nodes behind each line's first
* inverter, so the input load is the same at any code. Code 255 turns every switch on and leaves
* no capacitor plate floating, which costs the least simulation time.
xlines strobe vdd_lines vdd_lines vdd_lines vdd_lines vdd_lines vdd_lines vdd_lines vdd_lines
+ lines_a lines_b vdd_lines 0 rx_delay m=8
cw_lines_a lines_a 0 160f  $ 100 um to two StrongARMs in each of eight bits
cw_lines_b lines_b 0 160f  $ 100 um to two StrongARMs in each of eight bits

* Clock inputs of two StrongARMs on each strobe phase of eight bits, and of each bit's divider
* and two retimers on the falling-edge phase
* The StrongARM tail is nfet_01v8_lvt, which belongs only in rx_strongarm and tx_bridge, so its
* gate load is stood in for by an nfet_01v8 of the same size.
xa_tail 0 lines_a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.75 nf=1 ad=1.96 as=1.96 pd=14.08 ps=14.08 mult=16 m=16  $ one 6.75 um tail a StrongARM
xa_reset vdd_lines lines_a vdd_lines vdd_lines sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 mult=64 m=64  $ 10 um of precharge and equalising gates a StrongARM
xb_tail 0 lines_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.75 nf=1 ad=1.96 as=1.96 pd=14.08 ps=14.08 mult=16 m=16  $ one 6.75 um tail a StrongARM
xb_reset vdd_lines lines_b vdd_lines vdd_lines sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 mult=64 m=64  $ 10 um of precharge and equalising gates a StrongARM
xdivider_n 0 lines_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=56 m=56  $ 5.9 um of clocked nfet gates a bit
xdivider_p vdd_lines lines_b vdd_lines vdd_lines sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 mult=72 m=72  $ 11.3 um of clocked pfet gates a bit

* Data levels from the logic
@DATA@

@CONTROL@

.end
