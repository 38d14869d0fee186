v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND set-reset latch} 0 -160 0 0 0.6 0.6 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=s_n}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=r_n}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=q}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vss}
T {Input buffers} 400 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mset_in_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 2 1 {name=l1 lab=set}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=s_n}
C {devices/lab_pin.sym} 420 30 2 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 420 0 2 1 {name=l4 lab=vss}
T {* minimum, the same load on out_p and out_n whatever q holds} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=Mset_in_p
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 170 2 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 lab=s_n}
C {devices/lab_pin.sym} 420 230 2 1 {name=l7 lab=set}
C {devices/lab_pin.sym} 420 200 2 1 {name=l8 lab=vdd}
T {* minimum, the same load on out_p and out_n whatever q holds} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=Mset_out_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 370 2 1 {name=l9 lab=set_n}
C {devices/lab_pin.sym} 380 400 0 0 {name=l10 lab=set}
C {devices/lab_pin.sym} 420 430 2 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 400 2 1 {name=l12 lab=vss}
T {* minimum, drives one latch input} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=Mset_out_p
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 570 2 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l14 lab=set}
C {devices/lab_pin.sym} 420 630 2 1 {name=l15 lab=set_n}
C {devices/lab_pin.sym} 420 600 2 1 {name=l16 lab=vdd}
T {* minimum, drives one latch input} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=Mreset_in_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 770 2 1 {name=l17 lab=reset}
C {devices/lab_pin.sym} 380 800 0 0 {name=l18 lab=r_n}
C {devices/lab_pin.sym} 420 830 2 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 800 2 1 {name=l20 lab=vss}
T {* minimum, the same load on out_p and out_n whatever q holds} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=Mreset_in_p
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 970 2 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l22 lab=r_n}
C {devices/lab_pin.sym} 420 1030 2 1 {name=l23 lab=reset}
C {devices/lab_pin.sym} 420 1000 2 1 {name=l24 lab=vdd}
T {* minimum, the same load on out_p and out_n whatever q holds} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=Mreset_out_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 2 1 {name=l25 lab=reset_n}
C {devices/lab_pin.sym} 800 0 0 0 {name=l26 lab=reset}
C {devices/lab_pin.sym} 840 30 2 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 840 0 2 1 {name=l28 lab=vss}
T {* minimum, drives one latch input} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 200 0 0 {name=Mreset_out_p
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 170 2 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 800 200 0 0 {name=l30 lab=reset}
C {devices/lab_pin.sym} 840 230 2 1 {name=l31 lab=reset_n}
C {devices/lab_pin.sym} 840 200 2 1 {name=l32 lab=vdd}
T {* minimum, drives one latch input} 880 240 0 0 0.2 0.2 {}
T {Latch} 1440 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=Mq_set_p
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 2 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l34 lab=set_n}
C {devices/lab_pin.sym} 1460 30 2 1 {name=l35 lab=q}
C {devices/lab_pin.sym} 1460 0 2 1 {name=l36 lab=vdd}
T {* q follows the comparator output in 125 ps at tt} 1500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=Mq_hold_p
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 2 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l38 lab=q_n}
C {devices/lab_pin.sym} 1460 230 2 1 {name=l39 lab=q}
C {devices/lab_pin.sym} 1460 200 2 1 {name=l40 lab=vdd}
T {* q follows the comparator output in 125 ps at tt} 1500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=Mq_set_n
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 370 2 1 {name=l41 lab=q}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l42 lab=set_n}
C {devices/lab_pin.sym} 1460 430 2 1 {name=l43 lab=q_stack}
C {devices/lab_pin.sym} 1460 400 2 1 {name=l44 lab=vss}
T {* q follows the comparator output in 125 ps at tt} 1500 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=Mq_hold_n
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 2 1 {name=l45 lab=q_stack}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l46 lab=q_n}
C {devices/lab_pin.sym} 1460 630 2 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1460 600 2 1 {name=l48 lab=vss}
T {* q follows the comparator output in 125 ps at tt} 1500 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 800 0 0 {name=Mqn_reset_p
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 770 2 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l50 lab=reset_n}
C {devices/lab_pin.sym} 1460 830 2 1 {name=l51 lab=q_n}
C {devices/lab_pin.sym} 1460 800 2 1 {name=l52 lab=vdd}
T {* q follows the comparator output in 125 ps at tt} 1500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1000 0 0 {name=Mqn_hold_p
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 970 2 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l54 lab=q}
C {devices/lab_pin.sym} 1460 1030 2 1 {name=l55 lab=q_n}
C {devices/lab_pin.sym} 1460 1000 2 1 {name=l56 lab=vdd}
T {* q follows the comparator output in 125 ps at tt} 1500 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 0 0 0 {name=Mqn_reset_n
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1880 -30 2 1 {name=l57 lab=q_n}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l58 lab=reset_n}
C {devices/lab_pin.sym} 1880 30 2 1 {name=l59 lab=q_n_stack}
C {devices/lab_pin.sym} 1880 0 2 1 {name=l60 lab=vss}
T {* q follows the comparator output in 125 ps at tt} 1920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 200 0 0 {name=Mqn_hold_n
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1880 170 2 1 {name=l61 lab=q_n_stack}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l62 lab=q}
C {devices/lab_pin.sym} 1880 230 2 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1880 200 2 1 {name=l64 lab=vss}
T {* q follows the comparator output in 125 ps at tt} 1920 240 0 0 0.2 0.2 {}
