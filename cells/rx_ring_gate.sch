v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring enable gate} 0 -200 0 0 0.6 0.6 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=en}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=in}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=out}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=en_n}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss}
T {NOR of the inverted enable and the line's output, which closes the ring and holds out low while en is low} 400 -120 0 0 0.3 0.3 {}
T {The replica line idles low as the strobe lines do. Idling high leaves the floating plates of its off units in another state, 80 ps slower at code 0 at ss.} 400 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mpull_en
L=0.15
W=2.4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 2 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=en_n}
C {devices/lab_pin.sym} 420 30 2 1 {name=l3 lab=pull}
C {devices/lab_pin.sym} 420 0 2 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=Mpull_in
L=0.15
W=2.4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 2 1 {name=l5 lab=pull}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 680 30 2 1 {name=l7 lab=out}
C {devices/lab_pin.sym} 680 0 2 1 {name=l8 lab=vdd}
T {* two in series, each twice the pull-up that one line input and its wire need} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Mdown_in
L=0.15
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 170 2 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 380 200 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 420 230 2 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 200 2 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=Mdown_en
L=0.15
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 170 2 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 640 200 0 0 {name=l14 lab=en_n}
C {devices/lab_pin.sym} 680 230 2 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 680 200 2 1 {name=l16 lab=vss}
T {* a line restorer's pull-down, about 6 fF of line input and wire} 460 240 0 0 0.2 0.2 {}
T {Inverted enable, which holds the ring's dividers in reset} 920 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=Minvert_p
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 2 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 900 0 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 940 30 2 1 {name=l19 lab=en_n}
C {devices/lab_pin.sym} 940 0 2 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 0 {name=Minvert_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 170 2 1 {name=l21 lab=en_n}
C {devices/lab_pin.sym} 900 200 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 940 230 2 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 940 200 2 1 {name=l24 lab=vss}
T {* minimum, three divider reset gates, the NOR and a static signal} 980 40 0 0 0.2 0.2 {}
