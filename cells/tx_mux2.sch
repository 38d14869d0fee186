v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch 2:1 serialiser} 0 -200 0 0 0.6 0.6 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} 0 -90 0 0 {name=p2 lab=d1}
C {devices/ipin.sym} 0 -60 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 0 -30 0 0 {name=p4 lab=q}
C {devices/iopin.sym} 0 0 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 30 0 0 {name=p6 lab=vss}
T {d0 and d1 are sampled together on the rising edge of clk. q is d0 while clk is high and d1
while clk is low, so d0 leaves first, one clk period after the sampling edge for d1.} 0 -420 0 0 0.25 0.25 {}
T {Make matched clock phases} 360 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mclock_in_p
L=0.15
W=2.4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 2 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 420 30 2 1 {name=l2 lab=clock_first}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 420 0 2 1 {name=l4 lab=vdd}
T {* small load on the clk input} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=Mclock_in_n
L=0.15
W=0.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 2 1 {name=l5 lab=clock_first}
C {devices/lab_pin.sym} 940 30 2 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 900 0 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} 940 0 2 1 {name=l8 lab=vss}
T {* a third of the PMOS width} 990 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=Mclock_true_p
L=0.15
W=4.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 2 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1460 30 2 1 {name=l10 lab=clock_t}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l11 lab=clock_first}
C {devices/lab_pin.sym} 1460 0 2 1 {name=l12 lab=vdd}
T {* drives six clocked gates} 1510 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 0 0 0 {name=Mclock_true_n
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 -30 2 1 {name=l13 lab=clock_t}
C {devices/lab_pin.sym} 1980 30 2 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l15 lab=clock_first}
C {devices/lab_pin.sym} 1980 0 2 1 {name=l16 lab=vss}
T {* a third of the PMOS width} 2030 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Mclock_pass_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 170 2 1 {name=l17 lab=clk}
C {devices/lab_pin.sym} 420 230 2 1 {name=l18 lab=clock_pass}
C {devices/lab_pin.sym} 380 200 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 420 200 2 1 {name=l20 lab=vss}
T {* always-on pass gate, stands for one inverter delay} 470 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 200 0 0 {name=Mclock_pass_p
L=0.15
W=1.4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 170 2 1 {name=l21 lab=clock_pass}
C {devices/lab_pin.sym} 940 230 2 1 {name=l22 lab=clk}
C {devices/lab_pin.sym} 900 200 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 940 200 2 1 {name=l24 lab=vdd}
T {* sized so that both phases cross within 5 ps at tt} 990 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=Mclock_comp_p
L=0.15
W=4.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 2 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1460 230 2 1 {name=l26 lab=clock_b}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l27 lab=clock_pass}
C {devices/lab_pin.sym} 1460 200 2 1 {name=l28 lab=vdd}
T {* same as clock_true} 1510 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 200 0 0 {name=Mclock_comp_n
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 170 2 1 {name=l29 lab=clock_b}
C {devices/lab_pin.sym} 1980 230 2 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l31 lab=clock_pass}
C {devices/lab_pin.sym} 1980 200 2 1 {name=l32 lab=vss}
T {* same as clock_true} 2030 240 0 0 0.2 0.2 {}
T {Align the crossings of the two phases} 360 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 620 0 0 {name=Malign_t_p
L=0.15
W=1.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 590 2 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 420 650 2 1 {name=l34 lab=clock_b}
C {devices/lab_pin.sym} 380 620 0 0 {name=l35 lab=clock_t}
C {devices/lab_pin.sym} 420 620 2 1 {name=l36 lab=vdd}
T {* weak, pulls clock_b against clock_t} 470 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 620 0 0 {name=Malign_t_n
L=0.15
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 590 2 1 {name=l37 lab=clock_b}
C {devices/lab_pin.sym} 940 650 2 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 900 620 0 0 {name=l39 lab=clock_t}
C {devices/lab_pin.sym} 940 620 2 1 {name=l40 lab=vss}
T {* a third of the PMOS width} 990 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 620 0 0 {name=Malign_b_p
L=0.15
W=1.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 590 2 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1460 650 2 1 {name=l42 lab=clock_t}
C {devices/lab_pin.sym} 1420 620 0 0 {name=l43 lab=clock_b}
C {devices/lab_pin.sym} 1460 620 2 1 {name=l44 lab=vdd}
T {* weak, pulls clock_t against clock_b} 1510 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 620 0 0 {name=Malign_b_n
L=0.15
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 590 2 1 {name=l45 lab=clock_t}
C {devices/lab_pin.sym} 1980 650 2 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1940 620 0 0 {name=l47 lab=clock_b}
C {devices/lab_pin.sym} 1980 620 2 1 {name=l48 lab=vss}
T {* a third of the PMOS width} 2030 660 0 0 0.2 0.2 {}
T {Sample d0 on the rising edge} 360 960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1040 0 0 {name=Mstore_d0_in_data_p
L=0.15
W=1.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 1010 2 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 420 1070 2 1 {name=l50 lab=store_d0_in_pu}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l51 lab=d0}
C {devices/lab_pin.sym} 420 1040 2 1 {name=l52 lab=vdd}
T {* minimum stack, one latch load} 470 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1040 0 0 {name=Mstore_d0_in_clock_p
L=0.15
W=1.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 1010 2 1 {name=l53 lab=store_d0_in_pu}
C {devices/lab_pin.sym} 940 1070 2 1 {name=l54 lab=store_d0}
C {devices/lab_pin.sym} 900 1040 0 0 {name=l55 lab=clock_t}
C {devices/lab_pin.sym} 940 1040 2 1 {name=l56 lab=vdd}
T {* same as the data device of the stack} 990 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1040 0 0 {name=Mstore_d0_in_clock_n
L=0.15
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 1010 2 1 {name=l57 lab=store_d0}
C {devices/lab_pin.sym} 1460 1070 2 1 {name=l58 lab=store_d0_in_pd}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l59 lab=clock_b}
C {devices/lab_pin.sym} 1460 1040 2 1 {name=l60 lab=vss}
T {* same as the data device of the stack} 1510 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1040 0 0 {name=Mstore_d0_in_data_n
L=0.15
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 1010 2 1 {name=l61 lab=store_d0_in_pd}
C {devices/lab_pin.sym} 1980 1070 2 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1940 1040 0 0 {name=l63 lab=d0}
C {devices/lab_pin.sym} 1980 1040 2 1 {name=l64 lab=vss}
T {* a third of the PMOS width, equal edges} 2030 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1240 0 0 {name=Mstore_d0_keep_data_p
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 1210 2 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 420 1270 2 1 {name=l66 lab=store_d0_keep_pu}
C {devices/lab_pin.sym} 380 1240 0 0 {name=l67 lab=hold_d0}
C {devices/lab_pin.sym} 420 1240 2 1 {name=l68 lab=vdd}
T {* weak keeper, holds through the high phase} 470 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1240 0 0 {name=Mstore_d0_keep_clock_p
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 1210 2 1 {name=l69 lab=store_d0_keep_pu}
C {devices/lab_pin.sym} 940 1270 2 1 {name=l70 lab=store_d0}
C {devices/lab_pin.sym} 900 1240 0 0 {name=l71 lab=clock_b}
C {devices/lab_pin.sym} 940 1240 2 1 {name=l72 lab=vdd}
T {* same as the data device of the stack} 990 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1240 0 0 {name=Mstore_d0_keep_clock_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 1210 2 1 {name=l73 lab=store_d0}
C {devices/lab_pin.sym} 1460 1270 2 1 {name=l74 lab=store_d0_keep_pd}
C {devices/lab_pin.sym} 1420 1240 0 0 {name=l75 lab=clock_t}
C {devices/lab_pin.sym} 1460 1240 2 1 {name=l76 lab=vss}
T {* same as the data device of the stack} 1510 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1240 0 0 {name=Mstore_d0_keep_data_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 1210 2 1 {name=l77 lab=store_d0_keep_pd}
C {devices/lab_pin.sym} 1980 1270 2 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1940 1240 0 0 {name=l79 lab=hold_d0}
C {devices/lab_pin.sym} 1980 1240 2 1 {name=l80 lab=vss}
T {* a third of the PMOS width, equal edges} 2030 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1440 0 0 {name=Mhold_d0_p
L=0.15
W=1.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 1410 2 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 420 1470 2 1 {name=l82 lab=hold_d0}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l83 lab=store_d0}
C {devices/lab_pin.sym} 420 1440 2 1 {name=l84 lab=vdd}
T {* drives the selector and the keeper} 470 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1440 0 0 {name=Mhold_d0_n
L=0.15
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 1410 2 1 {name=l85 lab=hold_d0}
C {devices/lab_pin.sym} 940 1470 2 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 900 1440 0 0 {name=l87 lab=store_d0}
C {devices/lab_pin.sym} 940 1440 2 1 {name=l88 lab=vss}
T {* a third of the PMOS width} 990 1480 0 0 0.2 0.2 {}
T {Sample d1 on the rising edge} 360 1580 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1660 0 0 {name=Mstore_d1_in_data_p
L=0.15
W=1.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 1630 2 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 420 1690 2 1 {name=l90 lab=store_d1_in_pu}
C {devices/lab_pin.sym} 380 1660 0 0 {name=l91 lab=d1}
C {devices/lab_pin.sym} 420 1660 2 1 {name=l92 lab=vdd}
T {* minimum stack, one latch load} 470 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1660 0 0 {name=Mstore_d1_in_clock_p
L=0.15
W=1.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 1630 2 1 {name=l93 lab=store_d1_in_pu}
C {devices/lab_pin.sym} 940 1690 2 1 {name=l94 lab=store_d1}
C {devices/lab_pin.sym} 900 1660 0 0 {name=l95 lab=clock_t}
C {devices/lab_pin.sym} 940 1660 2 1 {name=l96 lab=vdd}
T {* same as the data device of the stack} 990 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1660 0 0 {name=Mstore_d1_in_clock_n
L=0.15
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 1630 2 1 {name=l97 lab=store_d1}
C {devices/lab_pin.sym} 1460 1690 2 1 {name=l98 lab=store_d1_in_pd}
C {devices/lab_pin.sym} 1420 1660 0 0 {name=l99 lab=clock_b}
C {devices/lab_pin.sym} 1460 1660 2 1 {name=l100 lab=vss}
T {* same as the data device of the stack} 1510 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1660 0 0 {name=Mstore_d1_in_data_n
L=0.15
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 1630 2 1 {name=l101 lab=store_d1_in_pd}
C {devices/lab_pin.sym} 1980 1690 2 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1940 1660 0 0 {name=l103 lab=d1}
C {devices/lab_pin.sym} 1980 1660 2 1 {name=l104 lab=vss}
T {* a third of the PMOS width, equal edges} 2030 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1860 0 0 {name=Mstore_d1_keep_data_p
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 1830 2 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 420 1890 2 1 {name=l106 lab=store_d1_keep_pu}
C {devices/lab_pin.sym} 380 1860 0 0 {name=l107 lab=hold_d1}
C {devices/lab_pin.sym} 420 1860 2 1 {name=l108 lab=vdd}
T {* weak keeper, holds through the high phase} 470 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1860 0 0 {name=Mstore_d1_keep_clock_p
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 1830 2 1 {name=l109 lab=store_d1_keep_pu}
C {devices/lab_pin.sym} 940 1890 2 1 {name=l110 lab=store_d1}
C {devices/lab_pin.sym} 900 1860 0 0 {name=l111 lab=clock_b}
C {devices/lab_pin.sym} 940 1860 2 1 {name=l112 lab=vdd}
T {* same as the data device of the stack} 990 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1860 0 0 {name=Mstore_d1_keep_clock_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 1830 2 1 {name=l113 lab=store_d1}
C {devices/lab_pin.sym} 1460 1890 2 1 {name=l114 lab=store_d1_keep_pd}
C {devices/lab_pin.sym} 1420 1860 0 0 {name=l115 lab=clock_t}
C {devices/lab_pin.sym} 1460 1860 2 1 {name=l116 lab=vss}
T {* same as the data device of the stack} 1510 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1860 0 0 {name=Mstore_d1_keep_data_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 1830 2 1 {name=l117 lab=store_d1_keep_pd}
C {devices/lab_pin.sym} 1980 1890 2 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1940 1860 0 0 {name=l119 lab=hold_d1}
C {devices/lab_pin.sym} 1980 1860 2 1 {name=l120 lab=vss}
T {* a third of the PMOS width, equal edges} 2030 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2060 0 0 {name=Mhold_d1_p
L=0.15
W=1.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 2030 2 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 420 2090 2 1 {name=l122 lab=hold_d1}
C {devices/lab_pin.sym} 380 2060 0 0 {name=l123 lab=store_d1}
C {devices/lab_pin.sym} 420 2060 2 1 {name=l124 lab=vdd}
T {* drives the second latch and the keeper} 470 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2060 0 0 {name=Mhold_d1_n
L=0.15
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 2030 2 1 {name=l125 lab=hold_d1}
C {devices/lab_pin.sym} 940 2090 2 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 900 2060 0 0 {name=l127 lab=store_d1}
C {devices/lab_pin.sym} 940 2060 2 1 {name=l128 lab=vss}
T {* a third of the PMOS width} 990 2100 0 0 0.2 0.2 {}
T {Delay d1 by half a period} 360 2200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2280 0 0 {name=Mlate_d1_in_data_p
L=0.15
W=1.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 2250 2 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 420 2310 2 1 {name=l130 lab=late_d1_in_pu}
C {devices/lab_pin.sym} 380 2280 0 0 {name=l131 lab=hold_d1}
C {devices/lab_pin.sym} 420 2280 2 1 {name=l132 lab=vdd}
T {* minimum stack, one latch load} 470 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2280 0 0 {name=Mlate_d1_in_clock_p
L=0.15
W=1.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 2250 2 1 {name=l133 lab=late_d1_in_pu}
C {devices/lab_pin.sym} 940 2310 2 1 {name=l134 lab=late_d1_store}
C {devices/lab_pin.sym} 900 2280 0 0 {name=l135 lab=clock_b}
C {devices/lab_pin.sym} 940 2280 2 1 {name=l136 lab=vdd}
T {* same as the data device of the stack} 990 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2280 0 0 {name=Mlate_d1_in_clock_n
L=0.15
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 2250 2 1 {name=l137 lab=late_d1_store}
C {devices/lab_pin.sym} 1460 2310 2 1 {name=l138 lab=late_d1_in_pd}
C {devices/lab_pin.sym} 1420 2280 0 0 {name=l139 lab=clock_t}
C {devices/lab_pin.sym} 1460 2280 2 1 {name=l140 lab=vss}
T {* same as the data device of the stack} 1510 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 2280 0 0 {name=Mlate_d1_in_data_n
L=0.15
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 2250 2 1 {name=l141 lab=late_d1_in_pd}
C {devices/lab_pin.sym} 1980 2310 2 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1940 2280 0 0 {name=l143 lab=hold_d1}
C {devices/lab_pin.sym} 1980 2280 2 1 {name=l144 lab=vss}
T {* a third of the PMOS width, equal edges} 2030 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2480 0 0 {name=Mlate_d1_keep_data_p
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 2450 2 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 420 2510 2 1 {name=l146 lab=late_d1_keep_pu}
C {devices/lab_pin.sym} 380 2480 0 0 {name=l147 lab=late_d1}
C {devices/lab_pin.sym} 420 2480 2 1 {name=l148 lab=vdd}
T {* weak keeper, holds through the low phase} 470 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2480 0 0 {name=Mlate_d1_keep_clock_p
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 2450 2 1 {name=l149 lab=late_d1_keep_pu}
C {devices/lab_pin.sym} 940 2510 2 1 {name=l150 lab=late_d1_store}
C {devices/lab_pin.sym} 900 2480 0 0 {name=l151 lab=clock_t}
C {devices/lab_pin.sym} 940 2480 2 1 {name=l152 lab=vdd}
T {* same as the data device of the stack} 990 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2480 0 0 {name=Mlate_d1_keep_clock_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 2450 2 1 {name=l153 lab=late_d1_store}
C {devices/lab_pin.sym} 1460 2510 2 1 {name=l154 lab=late_d1_keep_pd}
C {devices/lab_pin.sym} 1420 2480 0 0 {name=l155 lab=clock_b}
C {devices/lab_pin.sym} 1460 2480 2 1 {name=l156 lab=vss}
T {* same as the data device of the stack} 1510 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 2480 0 0 {name=Mlate_d1_keep_data_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 2450 2 1 {name=l157 lab=late_d1_keep_pd}
C {devices/lab_pin.sym} 1980 2510 2 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1940 2480 0 0 {name=l159 lab=late_d1}
C {devices/lab_pin.sym} 1980 2480 2 1 {name=l160 lab=vss}
T {* a third of the PMOS width, equal edges} 2030 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2680 0 0 {name=Mlate_d1_p
L=0.15
W=1.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 2650 2 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 420 2710 2 1 {name=l162 lab=late_d1}
C {devices/lab_pin.sym} 380 2680 0 0 {name=l163 lab=late_d1_store}
C {devices/lab_pin.sym} 420 2680 2 1 {name=l164 lab=vdd}
T {* drives the selector and the keeper} 470 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2680 0 0 {name=Mlate_d1_n
L=0.15
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 2650 2 1 {name=l165 lab=late_d1}
C {devices/lab_pin.sym} 940 2710 2 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 900 2680 0 0 {name=l167 lab=late_d1_store}
C {devices/lab_pin.sym} 940 2680 2 1 {name=l168 lab=vss}
T {* a third of the PMOS width} 990 2720 0 0 0.2 0.2 {}
T {Select d0 while clk is high and d1 while clk is low} 360 2820 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2900 0 0 {name=Mselect_d0_clock_p
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 2870 2 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 420 2930 2 1 {name=l170 lab=select_d0_pu}
C {devices/lab_pin.sym} 380 2900 0 0 {name=l171 lab=clock_b}
C {devices/lab_pin.sym} 420 2900 2 1 {name=l172 lab=vdd}
T {* stack sized for 180 ps clk to q with the shaper input} 470 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2900 0 0 {name=Mselect_d0_data_p
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 2870 2 1 {name=l173 lab=select_d0_pu}
C {devices/lab_pin.sym} 940 2930 2 1 {name=l174 lab=merge}
C {devices/lab_pin.sym} 900 2900 0 0 {name=l175 lab=hold_d0}
C {devices/lab_pin.sym} 940 2900 2 1 {name=l176 lab=vdd}
T {* same as the clock device of the stack} 990 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2900 0 0 {name=Mselect_d0_data_n
L=0.15
W=1.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 2870 2 1 {name=l177 lab=merge}
C {devices/lab_pin.sym} 1460 2930 2 1 {name=l178 lab=select_d0_pd}
C {devices/lab_pin.sym} 1420 2900 0 0 {name=l179 lab=hold_d0}
C {devices/lab_pin.sym} 1460 2900 2 1 {name=l180 lab=vss}
T {* same as the clock device of the stack} 1510 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 2900 0 0 {name=Mselect_d0_clock_n
L=0.15
W=1.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 2870 2 1 {name=l181 lab=select_d0_pd}
C {devices/lab_pin.sym} 1980 2930 2 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 1940 2900 0 0 {name=l183 lab=clock_t}
C {devices/lab_pin.sym} 1980 2900 2 1 {name=l184 lab=vss}
T {* tuned against the PMOS stack for equal q edges} 2030 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3100 0 0 {name=Mselect_d1_clock_p
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 3070 2 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 420 3130 2 1 {name=l186 lab=select_d1_pu}
C {devices/lab_pin.sym} 380 3100 0 0 {name=l187 lab=clock_t}
C {devices/lab_pin.sym} 420 3100 2 1 {name=l188 lab=vdd}
T {* stack sized for 180 ps clk to q with the shaper input} 470 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 3100 0 0 {name=Mselect_d1_data_p
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 3070 2 1 {name=l189 lab=select_d1_pu}
C {devices/lab_pin.sym} 940 3130 2 1 {name=l190 lab=merge}
C {devices/lab_pin.sym} 900 3100 0 0 {name=l191 lab=late_d1}
C {devices/lab_pin.sym} 940 3100 2 1 {name=l192 lab=vdd}
T {* same as the clock device of the stack} 990 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3100 0 0 {name=Mselect_d1_data_n
L=0.15
W=1.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 3070 2 1 {name=l193 lab=merge}
C {devices/lab_pin.sym} 1460 3130 2 1 {name=l194 lab=select_d1_pd}
C {devices/lab_pin.sym} 1420 3100 0 0 {name=l195 lab=late_d1}
C {devices/lab_pin.sym} 1460 3100 2 1 {name=l196 lab=vss}
T {* same as the clock device of the stack} 1510 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 3100 0 0 {name=Mselect_d1_clock_n
L=0.15
W=1.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 3070 2 1 {name=l197 lab=select_d1_pd}
C {devices/lab_pin.sym} 1980 3130 2 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 1940 3100 0 0 {name=l199 lab=clock_b}
C {devices/lab_pin.sym} 1980 3100 2 1 {name=l200 lab=vss}
T {* tuned against the PMOS stack for equal q edges} 2030 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3300 0 0 {name=Moutput_p
L=0.15
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 3270 2 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 420 3330 2 1 {name=l202 lab=q}
C {devices/lab_pin.sym} 380 3300 0 0 {name=l203 lab=merge}
C {devices/lab_pin.sym} 420 3300 2 1 {name=l204 lab=vdd}
T {* drives the shaper input split, about 15 fF} 470 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 3300 0 0 {name=Moutput_n
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 3270 2 1 {name=l205 lab=q}
C {devices/lab_pin.sym} 940 3330 2 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 900 3300 0 0 {name=l207 lab=merge}
C {devices/lab_pin.sym} 940 3300 2 1 {name=l208 lab=vss}
T {* a quarter of the PMOS width for equal q edges} 990 3340 0 0 0.2 0.2 {}
