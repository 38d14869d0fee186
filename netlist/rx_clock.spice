* Forwarded-clock receiver

.subckt rx_clock coil_p coil_n ibias strobe vdd vss

* Termination and input common mode
xtermination coil_p coil_n vcm vdd vss rx_bias

* Preamplifier
xpreamp coil_p coil_n restore_p restore_n ibias vdd vss rx_preamp

* Clock restore
xrestore restore_p restore_n strobe ibias vdd vss rx_hyst

* Strobe wire to the eight delay lines
cw_strobe strobe vss 200f  $ 1 mm of met3 at 0.2 fF/um

.ends rx_clock
