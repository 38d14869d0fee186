v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide-by-two flip-flop} 0 -200 0 0 0.6 0.6 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=rst}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=q}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=q_n}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss}
T {Single-phase clock flip-flop fed back from its own output: toggles on every rising clock edge} 400 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mtoggle_input_p
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 2 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=state_n}
C {devices/lab_pin.sym} 420 30 2 1 {name=l3 lab=toggle_input}
C {devices/lab_pin.sym} 420 0 2 1 {name=l4 lab=vdd}
T {* two in series, so wider} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=Mtoggle_clock_p
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 190 2 1 {name=l5 lab=toggle_input}
C {devices/lab_pin.sym} 380 220 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 420 250 2 1 {name=l7 lab=toggle_first}
C {devices/lab_pin.sym} 420 220 2 1 {name=l8 lab=vdd}
T {* two in series, so wider} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=Mtoggle_input_n
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 410 2 1 {name=l9 lab=toggle_first}
C {devices/lab_pin.sym} 380 440 0 0 {name=l10 lab=state_n}
C {devices/lab_pin.sym} 420 470 2 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 440 2 1 {name=l12 lab=vss}
T {* settles in a quarter of 800 MHz} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=Mtoggle_precharge
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 2 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 640 0 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 680 30 2 1 {name=l15 lab=toggle_second}
C {devices/lab_pin.sym} 680 0 2 1 {name=l16 lab=vdd}
T {* precharge in half a period} 720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 220 0 0 {name=Mtoggle_evaluate
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 190 2 1 {name=l17 lab=toggle_second}
C {devices/lab_pin.sym} 640 220 0 0 {name=l18 lab=toggle_first}
C {devices/lab_pin.sym} 680 250 2 1 {name=l19 lab=toggle_foot}
C {devices/lab_pin.sym} 680 220 2 1 {name=l20 lab=vss}
T {* as the input stage} 720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 440 0 0 {name=Mtoggle_foot
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 410 2 1 {name=l21 lab=toggle_foot}
C {devices/lab_pin.sym} 640 440 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 680 470 2 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 680 440 2 1 {name=l24 lab=vss}
T {* as the input stage} 720 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=Mtoggle_output_p
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 2 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 900 0 0 0 {name=l26 lab=toggle_second}
C {devices/lab_pin.sym} 940 30 2 1 {name=l27 lab=state_n}
C {devices/lab_pin.sym} 940 0 2 1 {name=l28 lab=vdd}
T {* drives the output inverter} 980 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 220 0 0 {name=Mtoggle_output_clock
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 190 2 1 {name=l29 lab=state_n}
C {devices/lab_pin.sym} 900 220 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 940 250 2 1 {name=l31 lab=toggle_stack}
C {devices/lab_pin.sym} 940 220 2 1 {name=l32 lab=vss}
T {* as the input stage} 980 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 440 0 0 {name=Mtoggle_output_n
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 410 2 1 {name=l33 lab=toggle_stack}
C {devices/lab_pin.sym} 900 440 0 0 {name=l34 lab=toggle_second}
C {devices/lab_pin.sym} 940 470 2 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 940 440 2 1 {name=l36 lab=vss}
T {* as the input stage} 980 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 660 0 0 {name=Mtoggle_reset
L=0.15
W=2.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 630 2 1 {name=l37 lab=toggle_second}
C {devices/lab_pin.sym} 640 660 0 0 {name=l38 lab=rst}
C {devices/lab_pin.sym} 680 690 2 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 680 660 2 1 {name=l40 lab=vss}
T {* outruns the precharge device, so reset holds with the clock running} 720 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 0 0 0 {name=Mq_p
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 2 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l42 lab=state_n}
C {devices/lab_pin.sym} 1200 30 2 1 {name=l43 lab=q}
C {devices/lab_pin.sym} 1200 0 2 1 {name=l44 lab=vdd}
T {* 30 fF of wire and the next divider} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 220 0 0 {name=Mq_n
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1200 190 2 1 {name=l45 lab=q}
C {devices/lab_pin.sym} 1160 220 0 0 {name=l46 lab=state_n}
C {devices/lab_pin.sym} 1200 250 2 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1200 220 2 1 {name=l48 lab=vss}
T {* pull-down of the same inverter} 1240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=Mq_n_p
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 2 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l50 lab=q}
C {devices/lab_pin.sym} 1460 30 2 1 {name=l51 lab=q_n}
C {devices/lab_pin.sym} 1460 0 2 1 {name=l52 lab=vdd}
T {* static complement} 1500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 220 0 0 {name=Mq_n_n
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 190 2 1 {name=l53 lab=q_n}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l54 lab=q}
C {devices/lab_pin.sym} 1460 250 2 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1460 220 2 1 {name=l56 lab=vss}
T {* pull-down of the same inverter} 1500 260 0 0 0.2 0.2 {}
