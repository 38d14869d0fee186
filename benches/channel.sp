Reicoil channel bench
.include @CHANNEL@

* Trace pair between 20 ohm terminations
v_trace trace_source 0 dc 0 ac 1
r_trace_source trace_source trace_in 20
x_trace trace_in trace_out 0 trace_pair
r_trace_load trace_out 0 20

* Channel driven into the TX die coil, RX die coil on 100 ohm as rx_bias terminates it
i_link link_tx_n link_tx_p dc 0 ac 1
r_link_ground link_tx_n 0 1meg
x_link link_tx_p link_tx_n link_rx_p link_rx_n channel_link
r_termination_p link_rx_p 0 50
r_termination_n link_rx_n 0 50

.control
set num_threads=1
set wr_singlescale

* Trace loss at 800 MHz
ac lin 1 800meg 800meg
wrdata trace.txt v(trace_out)

* Package loop current per TX coil current, 1 MHz steps
ac lin 9901 100meg 10g
wrdata loop.txt i(l.x_link.l_pkg_rx) i(l.x_link.l_die_tx)
.endc

.end
