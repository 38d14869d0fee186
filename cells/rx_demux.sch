v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One-to-two demultiplexer} 0 -200 0 0 0.6 0.6 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=clk}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=q0}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=q1}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss}
T {Sample d on the rising edge, then move it and a falling-edge sample of d to the outputs together} 400 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mclock_p
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 2 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 420 30 2 1 {name=l3 lab=clk_n}
C {devices/lab_pin.sym} 420 0 2 1 {name=l4 lab=vdd}
T {* clock for the two falling-edge flip-flops} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=Mclock_n
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 190 2 1 {name=l5 lab=clk_n}
C {devices/lab_pin.sym} 380 220 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 420 250 2 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 220 2 1 {name=l8 lab=vss}
T {* pull-down of the same inverter} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=Mearly_input_p
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 2 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 640 0 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 680 30 2 1 {name=l11 lab=early_input}
C {devices/lab_pin.sym} 680 0 2 1 {name=l12 lab=vdd}
T {* two in series, so wider} 720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 220 0 0 {name=Mearly_clock_p
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 190 2 1 {name=l13 lab=early_input}
C {devices/lab_pin.sym} 640 220 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 680 250 2 1 {name=l15 lab=early_first}
C {devices/lab_pin.sym} 680 220 2 1 {name=l16 lab=vdd}
T {* two in series, so wider} 720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 440 0 0 {name=Mearly_input_n
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 410 2 1 {name=l17 lab=early_first}
C {devices/lab_pin.sym} 640 440 0 0 {name=l18 lab=d}
C {devices/lab_pin.sym} 680 470 2 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 680 440 2 1 {name=l20 lab=vss}
T {* settles in a quarter of 800 MHz} 720 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=Mearly_precharge
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 2 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 900 0 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 940 30 2 1 {name=l23 lab=early_second}
C {devices/lab_pin.sym} 940 0 2 1 {name=l24 lab=vdd}
T {* precharge in half a period} 980 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 220 0 0 {name=Mearly_evaluate
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 190 2 1 {name=l25 lab=early_second}
C {devices/lab_pin.sym} 900 220 0 0 {name=l26 lab=early_first}
C {devices/lab_pin.sym} 940 250 2 1 {name=l27 lab=early_foot}
C {devices/lab_pin.sym} 940 220 2 1 {name=l28 lab=vss}
T {* as the input stage} 980 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 440 0 0 {name=Mearly_foot
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 410 2 1 {name=l29 lab=early_foot}
C {devices/lab_pin.sym} 900 440 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 940 470 2 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 940 440 2 1 {name=l32 lab=vss}
T {* as the input stage} 980 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 0 0 0 {name=Mearly_output_p
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 2 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l34 lab=early_second}
C {devices/lab_pin.sym} 1200 30 2 1 {name=l35 lab=early_n}
C {devices/lab_pin.sym} 1200 0 2 1 {name=l36 lab=vdd}
T {* drives the output inverter} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 220 0 0 {name=Mearly_output_clock
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1200 190 2 1 {name=l37 lab=early_n}
C {devices/lab_pin.sym} 1160 220 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 1200 250 2 1 {name=l39 lab=early_stack}
C {devices/lab_pin.sym} 1200 220 2 1 {name=l40 lab=vss}
T {* as the input stage} 1240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 440 0 0 {name=Mearly_output_n
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1200 410 2 1 {name=l41 lab=early_stack}
C {devices/lab_pin.sym} 1160 440 0 0 {name=l42 lab=early_second}
C {devices/lab_pin.sym} 1200 470 2 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1200 440 2 1 {name=l44 lab=vss}
T {* as the input stage} 1240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=Mearly_p
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 2 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l46 lab=early_n}
C {devices/lab_pin.sym} 1460 30 2 1 {name=l47 lab=early}
C {devices/lab_pin.sym} 1460 0 2 1 {name=l48 lab=vdd}
T {* restores the polarity of d} 1500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 220 0 0 {name=Mearly_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 190 2 1 {name=l49 lab=early}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l50 lab=early_n}
C {devices/lab_pin.sym} 1460 250 2 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1460 220 2 1 {name=l52 lab=vss}
T {* pull-down of the same inverter} 1500 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=Mlate0_input_p
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 2 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l54 lab=early}
C {devices/lab_pin.sym} 1720 30 2 1 {name=l55 lab=late0_input}
C {devices/lab_pin.sym} 1720 0 2 1 {name=l56 lab=vdd}
T {* two in series, so wider} 1760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 220 0 0 {name=Mlate0_clock_p
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 190 2 1 {name=l57 lab=late0_input}
C {devices/lab_pin.sym} 1680 220 0 0 {name=l58 lab=clk_n}
C {devices/lab_pin.sym} 1720 250 2 1 {name=l59 lab=late0_first}
C {devices/lab_pin.sym} 1720 220 2 1 {name=l60 lab=vdd}
T {* two in series, so wider} 1760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 440 0 0 {name=Mlate0_input_n
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 410 2 1 {name=l61 lab=late0_first}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l62 lab=early}
C {devices/lab_pin.sym} 1720 470 2 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1720 440 2 1 {name=l64 lab=vss}
T {* settles in a quarter of 800 MHz} 1760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 0 0 0 {name=Mlate0_precharge
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 -30 2 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l66 lab=clk_n}
C {devices/lab_pin.sym} 1980 30 2 1 {name=l67 lab=late0_second}
C {devices/lab_pin.sym} 1980 0 2 1 {name=l68 lab=vdd}
T {* precharge in half a period} 2020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 220 0 0 {name=Mlate0_evaluate
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 190 2 1 {name=l69 lab=late0_second}
C {devices/lab_pin.sym} 1940 220 0 0 {name=l70 lab=late0_first}
C {devices/lab_pin.sym} 1980 250 2 1 {name=l71 lab=late0_foot}
C {devices/lab_pin.sym} 1980 220 2 1 {name=l72 lab=vss}
T {* as the input stage} 2020 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 440 0 0 {name=Mlate0_foot
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 410 2 1 {name=l73 lab=late0_foot}
C {devices/lab_pin.sym} 1940 440 0 0 {name=l74 lab=clk_n}
C {devices/lab_pin.sym} 1980 470 2 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1980 440 2 1 {name=l76 lab=vss}
T {* as the input stage} 2020 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 0 0 0 {name=Mlate0_output_p
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2240 -30 2 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l78 lab=late0_second}
C {devices/lab_pin.sym} 2240 30 2 1 {name=l79 lab=late0_n}
C {devices/lab_pin.sym} 2240 0 2 1 {name=l80 lab=vdd}
T {* drives the output inverter} 2280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 220 0 0 {name=Mlate0_output_clock
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2240 190 2 1 {name=l81 lab=late0_n}
C {devices/lab_pin.sym} 2200 220 0 0 {name=l82 lab=clk_n}
C {devices/lab_pin.sym} 2240 250 2 1 {name=l83 lab=late0_stack}
C {devices/lab_pin.sym} 2240 220 2 1 {name=l84 lab=vss}
T {* as the input stage} 2280 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 440 0 0 {name=Mlate0_output_n
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2240 410 2 1 {name=l85 lab=late0_stack}
C {devices/lab_pin.sym} 2200 440 0 0 {name=l86 lab=late0_second}
C {devices/lab_pin.sym} 2240 470 2 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2240 440 2 1 {name=l88 lab=vss}
T {* as the input stage} 2280 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 880 0 0 {name=Mlate1_input_p
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 850 2 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 640 880 0 0 {name=l90 lab=d}
C {devices/lab_pin.sym} 680 910 2 1 {name=l91 lab=late1_input}
C {devices/lab_pin.sym} 680 880 2 1 {name=l92 lab=vdd}
T {* two in series, so wider} 720 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1100 0 0 {name=Mlate1_clock_p
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 1070 2 1 {name=l93 lab=late1_input}
C {devices/lab_pin.sym} 640 1100 0 0 {name=l94 lab=clk_n}
C {devices/lab_pin.sym} 680 1130 2 1 {name=l95 lab=late1_first}
C {devices/lab_pin.sym} 680 1100 2 1 {name=l96 lab=vdd}
T {* two in series, so wider} 720 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1320 0 0 {name=Mlate1_input_n
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 1290 2 1 {name=l97 lab=late1_first}
C {devices/lab_pin.sym} 640 1320 0 0 {name=l98 lab=d}
C {devices/lab_pin.sym} 680 1350 2 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 680 1320 2 1 {name=l100 lab=vss}
T {* settles in a quarter of 800 MHz} 720 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 880 0 0 {name=Mlate1_precharge
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 850 2 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 900 880 0 0 {name=l102 lab=clk_n}
C {devices/lab_pin.sym} 940 910 2 1 {name=l103 lab=late1_second}
C {devices/lab_pin.sym} 940 880 2 1 {name=l104 lab=vdd}
T {* precharge in half a period} 980 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1100 0 0 {name=Mlate1_evaluate
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 1070 2 1 {name=l105 lab=late1_second}
C {devices/lab_pin.sym} 900 1100 0 0 {name=l106 lab=late1_first}
C {devices/lab_pin.sym} 940 1130 2 1 {name=l107 lab=late1_foot}
C {devices/lab_pin.sym} 940 1100 2 1 {name=l108 lab=vss}
T {* as the input stage} 980 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1320 0 0 {name=Mlate1_foot
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 1290 2 1 {name=l109 lab=late1_foot}
C {devices/lab_pin.sym} 900 1320 0 0 {name=l110 lab=clk_n}
C {devices/lab_pin.sym} 940 1350 2 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 940 1320 2 1 {name=l112 lab=vss}
T {* as the input stage} 980 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 880 0 0 {name=Mlate1_output_p
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1200 850 2 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1160 880 0 0 {name=l114 lab=late1_second}
C {devices/lab_pin.sym} 1200 910 2 1 {name=l115 lab=late1_n}
C {devices/lab_pin.sym} 1200 880 2 1 {name=l116 lab=vdd}
T {* drives the output inverter} 1240 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1100 0 0 {name=Mlate1_output_clock
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1200 1070 2 1 {name=l117 lab=late1_n}
C {devices/lab_pin.sym} 1160 1100 0 0 {name=l118 lab=clk_n}
C {devices/lab_pin.sym} 1200 1130 2 1 {name=l119 lab=late1_stack}
C {devices/lab_pin.sym} 1200 1100 2 1 {name=l120 lab=vss}
T {* as the input stage} 1240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1320 0 0 {name=Mlate1_output_n
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1200 1290 2 1 {name=l121 lab=late1_stack}
C {devices/lab_pin.sym} 1160 1320 0 0 {name=l122 lab=late1_second}
C {devices/lab_pin.sym} 1200 1350 2 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1200 1320 2 1 {name=l124 lab=vss}
T {* as the input stage} 1240 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 0 0 0 {name=Mq0_p
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2500 -30 2 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l126 lab=late0_n}
C {devices/lab_pin.sym} 2500 30 2 1 {name=l127 lab=q0}
C {devices/lab_pin.sym} 2500 0 2 1 {name=l128 lab=vdd}
T {* 10 fF of wire to the logic} 2540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 220 0 0 {name=Mq0_n
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2500 190 2 1 {name=l129 lab=q0}
C {devices/lab_pin.sym} 2460 220 0 0 {name=l130 lab=late0_n}
C {devices/lab_pin.sym} 2500 250 2 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2500 220 2 1 {name=l132 lab=vss}
T {* pull-down of the same inverter} 2540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 880 0 0 {name=Mq1_p
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 850 2 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l134 lab=late1_n}
C {devices/lab_pin.sym} 1460 910 2 1 {name=l135 lab=q1}
C {devices/lab_pin.sym} 1460 880 2 1 {name=l136 lab=vdd}
T {* 10 fF of wire to the logic} 1500 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=Mq1_n
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 1070 2 1 {name=l137 lab=q1}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l138 lab=late1_n}
C {devices/lab_pin.sym} 1460 1130 2 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1460 1100 2 1 {name=l140 lab=vss}
T {* pull-down of the same inverter} 1500 1140 0 0 0.2 0.2 {}
