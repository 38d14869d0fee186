v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Resistor-referenced bias} 0 -200 0 0 0.6 0.6 {}
C {devices/opin.sym} 0 -120 0 0 {name=p1 lab=ibias_tx}
C {devices/opin.sym} 0 -90 0 0 {name=p2 lab=ibias_rx}
C {devices/opin.sym} 0 -150 0 0 {name=p5 lab=ibias_clock}
C {devices/iopin.sym} 0 -60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 -30 0 0 {name=p4 lab=vss}
T {The core is a beta multiplier with its pair in weak inversion, so the current is close to
PTAT over the xhigh_po resistor: 10 uA at tt, about +12 % at ss (125 C, resistor high) and
-2 % at ff (-40 C, resistor low). The transmitter wants this rise at the slow, hot corner, because
its shaper stages and header edges slow down there and the extra current holds the pulse rise time
and the received first lobe. A receiver that needs a flat current takes its own ratio from ibias_rx.} 0 -420 0 0 0.25 0.25 {}
T {Set the core current} 360 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mcore_diode
L=1
W=40
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 2 1 {name=l1 lab=gate}
C {devices/lab_pin.sym} 420 30 2 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 lab=gate}
C {devices/lab_pin.sym} 420 0 2 1 {name=l4 lab=vss}
T {* weak inversion at 10 uA, width sets the PTAT share} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=Mcore_wide
L=1
W=40
nf=1
mult=8
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 2 1 {name=l5 lab=drain}
C {devices/lab_pin.sym} 940 30 2 1 {name=l6 lab=source}
C {devices/lab_pin.sym} 900 0 0 0 {name=l7 lab=gate}
C {devices/lab_pin.sym} 940 0 2 1 {name=l8 lab=vss}
T {* 8 times the diode, 54 mV across the resistor at tt} 990 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1440 0 0 0 {name=Rcore
L=5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 -30 2 1 {name=l9 lab=source}
C {devices/lab_pin.sym} 1440 30 2 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l11 lab=vss}
T {* 5.4 kohm at tt, sets 10 uA} 1510 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 0 0 0 {name=Mcore_mirror
L=2
W=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 -30 2 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1980 30 2 1 {name=l13 lab=gate}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l14 lab=drain}
C {devices/lab_pin.sym} 1980 0 2 1 {name=l15 lab=vdd}
T {* long channel for a 1:1 ratio at 0.6 V headroom} 2030 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=Mcore_load
L=2
W=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 170 2 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 420 230 2 1 {name=l17 lab=drain}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 lab=drain}
C {devices/lab_pin.sym} 420 200 2 1 {name=l19 lab=vdd}
T {* diode of the PMOS mirror, matches core_mirror} 470 240 0 0 0.2 0.2 {}
T {Start the core} 360 340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 420 0 0 {name=Mstart_pull
L=8
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 390 2 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 420 450 2 1 {name=l21 lab=start}
C {devices/lab_pin.sym} 380 420 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 420 420 2 1 {name=l23 lab=vdd}
T {* weak pull-up, under 1 uA once running} 470 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 420 0 0 {name=Mstart_sense
L=1
W=80
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 390 2 1 {name=l24 lab=start}
C {devices/lab_pin.sym} 940 450 2 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 900 420 0 0 {name=l26 lab=gate}
C {devices/lab_pin.sym} 940 420 2 1 {name=l27 lab=vss}
T {* twice the diode, 20 uA sink holds start low when running} 990 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 420 0 0 {name=Mstart_kick
L=1
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 390 2 1 {name=l28 lab=drain}
C {devices/lab_pin.sym} 1460 450 2 1 {name=l29 lab=gate}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l30 lab=start}
C {devices/lab_pin.sym} 1460 420 2 1 {name=l31 lab=vss}
T {* injects current into the core while start is high} 1510 460 0 0 0.2 0.2 {}
T {Copy the current to each output} 360 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=Mout_tx
L=2
W=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 610 2 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 420 670 2 1 {name=l33 lab=ibias_tx}
C {devices/lab_pin.sym} 380 640 0 0 {name=l34 lab=drain}
C {devices/lab_pin.sym} 420 640 2 1 {name=l35 lab=vdd}
T {* 1:1 copy, 10 uA at tt} 470 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 640 0 0 {name=Mdiode_tx
L=1
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 610 2 1 {name=l36 lab=ibias_tx}
C {devices/lab_pin.sym} 940 670 2 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 900 640 0 0 {name=l38 lab=ibias_tx}
C {devices/lab_pin.sym} 940 640 2 1 {name=l39 lab=vss}
T {* interface diode, 5 uA per um of W at L = 1 um} 990 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 640 0 0 {name=Mout_rx
L=2
W=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 610 2 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1460 670 2 1 {name=l41 lab=ibias_rx}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l42 lab=drain}
C {devices/lab_pin.sym} 1460 640 2 1 {name=l43 lab=vdd}
T {* 1:1 copy, 10 uA at tt} 1510 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 640 0 0 {name=Mdiode_rx
L=1
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 610 2 1 {name=l44 lab=ibias_rx}
C {devices/lab_pin.sym} 1980 670 2 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1940 640 0 0 {name=l46 lab=ibias_rx}
C {devices/lab_pin.sym} 1980 640 2 1 {name=l47 lab=vss}
T {* interface diode, 5 uA per um of W at L = 1 um} 2030 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 840 0 0 {name=Mout_clock
L=2
W=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 810 2 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 420 870 2 1 {name=l49 lab=ibias_clock}
C {devices/lab_pin.sym} 380 840 0 0 {name=l50 lab=drain}
C {devices/lab_pin.sym} 420 840 2 1 {name=l51 lab=vdd}
T {* 1:1 copy, 10 uA at tt} 470 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 840 0 0 {name=Mdiode_clock
L=1
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 810 2 1 {name=l52 lab=ibias_clock}
C {devices/lab_pin.sym} 940 870 2 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 900 840 0 0 {name=l54 lab=ibias_clock}
C {devices/lab_pin.sym} 940 840 2 1 {name=l55 lab=vss}
T {* half density, so the clock lane's bridge mirrors half the data lane's current} 990 880 0 0 0.2 0.2 {}
