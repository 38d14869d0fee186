Reicoil delay-locked bias testbench

* Kit models at the corner and the leaf cells
.include "@HEADER@"
.include "@NETLIST@"

* Run settings
@PARAMETERS@

* Supplies
vbias vdd_bias 0 {vdd}
vdll vdd_dll 0 {vdd}

* TX clock from the clock generator
vclock clock_source 0 pulse(0 {vdd} {phase} {edge} {edge} {period / 2 - edge} {period})
rclock clock_source clk 50

* Reset from power-up, then released, or low throughout for a start at lock
vreset reset 0 pwl(0 {held * vdd} {release} {held * vdd} {release + edge} 0)
vrate rate2g 0 {rate * vdd}

* TX die bias, ibias_rx left as its own diode
xbias ibias_tx bias_spare bias_clock_spare vdd_bias 0 bias_gen

* Delay-locked bias
xdll clk rate2g reset ibias_tx vctl lock vdd_dll 0 tx_dll

* Current-copy gates of the die's 27 shapers, 0.16 pF each
cshapers vctl 0 4.3p

* Start of the loop
@START@

@CONTROL@

.end
