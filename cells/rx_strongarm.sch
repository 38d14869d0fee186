v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with offset trim} 0 -160 0 0 0.6 0.6 {}
T {The MIM instances carry their own format line, because the continuous kit models take mult and refuse MF.} 0 1400 0 0 0.3 0.3 {}
T {Each series element is two resistors, because mult and m leave a kit resistor single in ngspice.} 0 1440 0 0 0.3 0.3 {}
T {Ladder a holds the code in offset binary and ladder b its complement, so a positive code raises trim_n over trim_p.} 0 1480 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=trim7}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=trim6}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=trim5}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=trim4}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=trim3}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=trim2}
C {devices/ipin.sym} 0 360 0 0 {name=p10 lab=trim1}
C {devices/ipin.sym} 0 400 0 0 {name=p11 lab=trim0}
C {devices/opin.sym} 0 440 0 0 {name=p12 lab=out_p}
C {devices/opin.sym} 0 480 0 0 {name=p13 lab=out_n}
C {devices/iopin.sym} 0 520 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} 0 560 0 0 {name=p15 lab=vss}
T {Comparator} 400 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=Mtail
L=0.15
W=6.75
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 2 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 420 30 2 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 420 0 2 1 {name=l4 lab=vss}
T {* 0.75 um per um of pair width, 1 mV resolved in 135 ps} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=Minput_p
L=0.15
W=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 170 2 1 {name=l5 lab=drain_p}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 lab=in_p}
C {devices/lab_pin.sym} 420 230 2 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 200 2 1 {name=l8 lab=vss}
T {* 0.42 mV rms own noise with Cintegrate, 4 to 10 fF input} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=Minput_n
L=0.15
W=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 370 2 1 {name=l9 lab=drain_n}
C {devices/lab_pin.sym} 380 400 0 0 {name=l10 lab=in_n}
C {devices/lab_pin.sym} 420 430 2 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 420 400 2 1 {name=l12 lab=vss}
T {* 0.42 mV rms own noise with Cintegrate, 4 to 10 fF input} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=Mtrim_p
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 570 2 1 {name=l13 lab=drain_p}
C {devices/lab_pin.sym} 380 600 0 0 {name=l14 lab=trim_p}
C {devices/lab_pin.sym} 420 630 2 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 420 600 2 1 {name=l16 lab=vss}
T {* half the input pair, 2.8 mV at the gates is one code} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=Mtrim_n
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 770 2 1 {name=l17 lab=drain_n}
C {devices/lab_pin.sym} 380 800 0 0 {name=l18 lab=trim_n}
C {devices/lab_pin.sym} 420 830 2 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 420 800 2 1 {name=l20 lab=vss}
T {* half the input pair, 2.8 mV at the gates is one code} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1000 0 0 {name=Mlatch_p
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 970 2 1 {name=l21 lab=out_p}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l22 lab=out_n}
C {devices/lab_pin.sym} 420 1030 2 1 {name=l23 lab=drain_p}
C {devices/lab_pin.sym} 420 1000 2 1 {name=l24 lab=vss}
T {* takes over its drain node before that falls below 0.5 V at ss} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 0 0 0 {name=Mlatch_n
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 2 1 {name=l25 lab=out_n}
C {devices/lab_pin.sym} 800 0 0 0 {name=l26 lab=out_p}
C {devices/lab_pin.sym} 840 30 2 1 {name=l27 lab=drain_n}
C {devices/lab_pin.sym} 840 0 2 1 {name=l28 lab=vss}
T {* takes over its drain node before that falls below 0.5 V at ss} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 200 0 0 {name=Mload_p
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 170 2 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 800 200 0 0 {name=l30 lab=out_n}
C {devices/lab_pin.sym} 840 230 2 1 {name=l31 lab=out_p}
C {devices/lab_pin.sym} 840 200 2 1 {name=l32 lab=vdd}
T {* half of Mlatch, 1 mV resolved in 233 ps at ss} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 400 0 0 {name=Mload_n
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 370 2 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 800 400 0 0 {name=l34 lab=out_p}
C {devices/lab_pin.sym} 840 430 2 1 {name=l35 lab=out_n}
C {devices/lab_pin.sym} 840 400 2 1 {name=l36 lab=vdd}
T {* half of Mlatch, 1 mV resolved in 233 ps at ss} 880 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 600 0 0 {name=Mreset_out_p
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 570 2 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 800 600 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 840 630 2 1 {name=l39 lab=out_p}
C {devices/lab_pin.sym} 840 600 2 1 {name=l40 lab=vdd}
T {* its output back at 90 % of vdd 180 ps after clk falls at ss} 880 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 800 0 0 {name=Mreset_out_n
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 770 2 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 800 800 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 840 830 2 1 {name=l43 lab=out_n}
C {devices/lab_pin.sym} 840 800 2 1 {name=l44 lab=vdd}
T {* its output back at 90 % of vdd 180 ps after clk falls at ss} 880 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1000 0 0 {name=Mreset_p
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 970 2 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 840 1030 2 1 {name=l47 lab=drain_p}
C {devices/lab_pin.sym} 840 1000 2 1 {name=l48 lab=vdd}
T {* its drain node within 10 mV of vdd 430 ps after clk falls at ss} 880 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=Mreset_n
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 2 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 1260 30 2 1 {name=l51 lab=drain_n}
C {devices/lab_pin.sym} 1260 0 2 1 {name=l52 lab=vdd}
T {* its drain node within 10 mV of vdd 430 ps after clk falls at ss} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=Mequal_drain
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 2 1 {name=l53 lab=drain_p}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} 1260 230 2 1 {name=l55 lab=drain_n}
C {devices/lab_pin.sym} 1260 200 2 1 {name=l56 lab=vdd}
T {* clears what the last decision left on drain_p and drain_n} 1300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=Mequal_out
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 2 1 {name=l57 lab=out_p}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l58 lab=clk}
C {devices/lab_pin.sym} 1260 430 2 1 {name=l59 lab=out_n}
C {devices/lab_pin.sym} 1260 400 2 1 {name=l60 lab=vdd}
T {* clears what the last decision left on out_p and out_n} 1300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 600 0 0 {name=Cintegrate_p
model=cap_mim_m3_1
W=3
L=3
MF=1
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1240 570 2 1 {name=l61 lab=drain_p}
C {devices/lab_pin.sym} 1240 630 2 1 {name=l62 lab=vss}
T {* 20 fF lengthens integration, input-referred noise 0.42 mV rms} 1300 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 800 0 0 {name=Cintegrate_n
model=cap_mim_m3_1
W=3
L=3
MF=1
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1240 770 2 1 {name=l63 lab=drain_n}
C {devices/lab_pin.sym} 1240 830 2 1 {name=l64 lab=vss}
T {* 20 fF lengthens integration, input-referred noise 0.42 mV rms} 1300 840 0 0 0.2 0.2 {}
T {Trim bit drivers} 1860 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 0 0 0 {name=Mcomplement7_n
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1880 -30 2 1 {name=l65 lab=bit7_n}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l66 lab=trim7}
C {devices/lab_pin.sym} 1880 30 2 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1880 0 2 1 {name=l68 lab=vss}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 1920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 200 0 0 {name=Mcomplement7_p
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1880 170 2 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l70 lab=trim7}
C {devices/lab_pin.sym} 1880 230 2 1 {name=l71 lab=bit7_n}
C {devices/lab_pin.sym} 1880 200 2 1 {name=l72 lab=vdd}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 1920 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 400 0 0 {name=Mtrue7_n
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1880 370 2 1 {name=l73 lab=bit7}
C {devices/lab_pin.sym} 1840 400 0 0 {name=l74 lab=bit7_n}
C {devices/lab_pin.sym} 1880 430 2 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1880 400 2 1 {name=l76 lab=vss}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 1920 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 600 0 0 {name=Mtrue7_p
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1880 570 2 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l78 lab=bit7_n}
C {devices/lab_pin.sym} 1880 630 2 1 {name=l79 lab=bit7}
C {devices/lab_pin.sym} 1880 600 2 1 {name=l80 lab=vdd}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 1920 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 800 0 0 {name=Mcomplement6_n
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1880 770 2 1 {name=l81 lab=bit6_n}
C {devices/lab_pin.sym} 1840 800 0 0 {name=l82 lab=trim6}
C {devices/lab_pin.sym} 1880 830 2 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1880 800 2 1 {name=l84 lab=vss}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 1920 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 1000 0 0 {name=Mcomplement6_p
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1880 970 2 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1840 1000 0 0 {name=l86 lab=trim6}
C {devices/lab_pin.sym} 1880 1030 2 1 {name=l87 lab=bit6_n}
C {devices/lab_pin.sym} 1880 1000 2 1 {name=l88 lab=vdd}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 1920 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 0 0 0 {name=Mtrue6_n
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2300 -30 2 1 {name=l89 lab=bit6}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l90 lab=bit6_n}
C {devices/lab_pin.sym} 2300 30 2 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2300 0 2 1 {name=l92 lab=vss}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 2340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 200 0 0 {name=Mtrue6_p
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2300 170 2 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2260 200 0 0 {name=l94 lab=bit6_n}
C {devices/lab_pin.sym} 2300 230 2 1 {name=l95 lab=bit6}
C {devices/lab_pin.sym} 2300 200 2 1 {name=l96 lab=vdd}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 2340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 400 0 0 {name=Mcomplement5_n
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2300 370 2 1 {name=l97 lab=bit5_n}
C {devices/lab_pin.sym} 2260 400 0 0 {name=l98 lab=trim5}
C {devices/lab_pin.sym} 2300 430 2 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2300 400 2 1 {name=l100 lab=vss}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 2340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 600 0 0 {name=Mcomplement5_p
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2300 570 2 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2260 600 0 0 {name=l102 lab=trim5}
C {devices/lab_pin.sym} 2300 630 2 1 {name=l103 lab=bit5_n}
C {devices/lab_pin.sym} 2300 600 2 1 {name=l104 lab=vdd}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 2340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 800 0 0 {name=Mtrue5_n
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2300 770 2 1 {name=l105 lab=bit5}
C {devices/lab_pin.sym} 2260 800 0 0 {name=l106 lab=bit5_n}
C {devices/lab_pin.sym} 2300 830 2 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2300 800 2 1 {name=l108 lab=vss}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 2340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1000 0 0 {name=Mtrue5_p
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2300 970 2 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2260 1000 0 0 {name=l110 lab=bit5_n}
C {devices/lab_pin.sym} 2300 1030 2 1 {name=l111 lab=bit5}
C {devices/lab_pin.sym} 2300 1000 2 1 {name=l112 lab=vdd}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 2340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=Mcomplement4_n
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 2 1 {name=l113 lab=bit4_n}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l114 lab=trim4}
C {devices/lab_pin.sym} 2720 30 2 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2720 0 2 1 {name=l116 lab=vss}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 2760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 200 0 0 {name=Mcomplement4_p
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 2 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l118 lab=trim4}
C {devices/lab_pin.sym} 2720 230 2 1 {name=l119 lab=bit4_n}
C {devices/lab_pin.sym} 2720 200 2 1 {name=l120 lab=vdd}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 2760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=Mtrue4_n
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 2 1 {name=l121 lab=bit4}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l122 lab=bit4_n}
C {devices/lab_pin.sym} 2720 430 2 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2720 400 2 1 {name=l124 lab=vss}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 2760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 600 0 0 {name=Mtrue4_p
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 2 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l126 lab=bit4_n}
C {devices/lab_pin.sym} 2720 630 2 1 {name=l127 lab=bit4}
C {devices/lab_pin.sym} 2720 600 2 1 {name=l128 lab=vdd}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 2760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 800 0 0 {name=Mcomplement3_n
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 770 2 1 {name=l129 lab=bit3_n}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l130 lab=trim3}
C {devices/lab_pin.sym} 2720 830 2 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2720 800 2 1 {name=l132 lab=vss}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 2760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1000 0 0 {name=Mcomplement3_p
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 970 2 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l134 lab=trim3}
C {devices/lab_pin.sym} 2720 1030 2 1 {name=l135 lab=bit3_n}
C {devices/lab_pin.sym} 2720 1000 2 1 {name=l136 lab=vdd}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 2760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 0 0 0 {name=Mtrue3_n
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3140 -30 2 1 {name=l137 lab=bit3}
C {devices/lab_pin.sym} 3100 0 0 0 {name=l138 lab=bit3_n}
C {devices/lab_pin.sym} 3140 30 2 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 3140 0 2 1 {name=l140 lab=vss}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 3180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 200 0 0 {name=Mtrue3_p
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3140 170 2 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 3100 200 0 0 {name=l142 lab=bit3_n}
C {devices/lab_pin.sym} 3140 230 2 1 {name=l143 lab=bit3}
C {devices/lab_pin.sym} 3140 200 2 1 {name=l144 lab=vdd}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 3180 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 400 0 0 {name=Mcomplement2_n
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3140 370 2 1 {name=l145 lab=bit2_n}
C {devices/lab_pin.sym} 3100 400 0 0 {name=l146 lab=trim2}
C {devices/lab_pin.sym} 3140 430 2 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 3140 400 2 1 {name=l148 lab=vss}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 3180 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 600 0 0 {name=Mcomplement2_p
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3140 570 2 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 3100 600 0 0 {name=l150 lab=trim2}
C {devices/lab_pin.sym} 3140 630 2 1 {name=l151 lab=bit2_n}
C {devices/lab_pin.sym} 3140 600 2 1 {name=l152 lab=vdd}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 3180 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 800 0 0 {name=Mtrue2_n
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3140 770 2 1 {name=l153 lab=bit2}
C {devices/lab_pin.sym} 3100 800 0 0 {name=l154 lab=bit2_n}
C {devices/lab_pin.sym} 3140 830 2 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 3140 800 2 1 {name=l156 lab=vss}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 3180 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 1000 0 0 {name=Mtrue2_p
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3140 970 2 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 3100 1000 0 0 {name=l158 lab=bit2_n}
C {devices/lab_pin.sym} 3140 1030 2 1 {name=l159 lab=bit2}
C {devices/lab_pin.sym} 3140 1000 2 1 {name=l160 lab=vdd}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 3180 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3540 0 0 0 {name=Mcomplement1_n
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3560 -30 2 1 {name=l161 lab=bit1_n}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l162 lab=trim1}
C {devices/lab_pin.sym} 3560 30 2 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 3560 0 2 1 {name=l164 lab=vss}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 3600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3540 200 0 0 {name=Mcomplement1_p
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3560 170 2 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 3520 200 0 0 {name=l166 lab=trim1}
C {devices/lab_pin.sym} 3560 230 2 1 {name=l167 lab=bit1_n}
C {devices/lab_pin.sym} 3560 200 2 1 {name=l168 lab=vdd}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 3600 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3540 400 0 0 {name=Mtrue1_n
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3560 370 2 1 {name=l169 lab=bit1}
C {devices/lab_pin.sym} 3520 400 0 0 {name=l170 lab=bit1_n}
C {devices/lab_pin.sym} 3560 430 2 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 3560 400 2 1 {name=l172 lab=vss}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 3600 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3540 600 0 0 {name=Mtrue1_p
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3560 570 2 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 3520 600 0 0 {name=l174 lab=bit1_n}
C {devices/lab_pin.sym} 3560 630 2 1 {name=l175 lab=bit1}
C {devices/lab_pin.sym} 3560 600 2 1 {name=l176 lab=vdd}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 3600 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3540 800 0 0 {name=Mcomplement0_n
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3560 770 2 1 {name=l177 lab=bit0_n}
C {devices/lab_pin.sym} 3520 800 0 0 {name=l178 lab=trim0}
C {devices/lab_pin.sym} 3560 830 2 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 3560 800 2 1 {name=l180 lab=vss}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 3600 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3540 1000 0 0 {name=Mcomplement0_p
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3560 970 2 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 3520 1000 0 0 {name=l182 lab=trim0}
C {devices/lab_pin.sym} 3560 1030 2 1 {name=l183 lab=bit0_n}
C {devices/lab_pin.sym} 3560 1000 2 1 {name=l184 lab=vdd}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 3600 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3960 0 0 0 {name=Mtrue0_n
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3980 -30 2 1 {name=l185 lab=bit0}
C {devices/lab_pin.sym} 3940 0 0 0 {name=l186 lab=bit0_n}
C {devices/lab_pin.sym} 3980 30 2 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 3980 0 2 1 {name=l188 lab=vss}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 4020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3960 200 0 0 {name=Mtrue0_p
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3980 170 2 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 3940 200 0 0 {name=l190 lab=bit0_n}
C {devices/lab_pin.sym} 3980 230 2 1 {name=l191 lab=bit0}
C {devices/lab_pin.sym} 3980 200 2 1 {name=l192 lab=vdd}
T {* 0.4 to 0.7 kohm, taken off the 50 kohm legs it drives} 4020 240 0 0 0.2 0.2 {}
T {Ladder a, trim_n rises with the code} 4580 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4580 0 0 0 {name=Rleg_a7
L=49.45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4580 -30 2 1 {name=l193 lab=trim_n}
C {devices/lab_pin.sym} 4580 30 2 1 {name=l194 lab=bit7_n}
C {devices/lab_pin.sym} 4560 0 2 1 {name=l195 lab=vss}
T {* 50 kohm with its driver, 0.5 % sigma} 4640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4580 200 0 0 {name=Rleg_a6
L=49.45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4580 170 2 1 {name=l196 lab=ladder_a6}
C {devices/lab_pin.sym} 4580 230 2 1 {name=l197 lab=bit6}
C {devices/lab_pin.sym} 4560 200 2 1 {name=l198 lab=vss}
T {* 50 kohm with its driver, 0.5 % sigma} 4640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4580 400 0 0 {name=Rleg_a5
L=49.45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4580 370 2 1 {name=l199 lab=ladder_a5}
C {devices/lab_pin.sym} 4580 430 2 1 {name=l200 lab=bit5}
C {devices/lab_pin.sym} 4560 400 2 1 {name=l201 lab=vss}
T {* 50 kohm with its driver, 0.5 % sigma} 4640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4580 600 0 0 {name=Rleg_a4
L=49.45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4580 570 2 1 {name=l202 lab=ladder_a4}
C {devices/lab_pin.sym} 4580 630 2 1 {name=l203 lab=bit4}
C {devices/lab_pin.sym} 4560 600 2 1 {name=l204 lab=vss}
T {* 50 kohm with its driver, 0.5 % sigma} 4640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4580 800 0 0 {name=Rleg_a3
L=49.45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4580 770 2 1 {name=l205 lab=ladder_a3}
C {devices/lab_pin.sym} 4580 830 2 1 {name=l206 lab=bit3}
C {devices/lab_pin.sym} 4560 800 2 1 {name=l207 lab=vss}
T {* 50 kohm with its driver, 0.5 % sigma} 4640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4580 1000 0 0 {name=Rleg_a2
L=49.45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4580 970 2 1 {name=l208 lab=ladder_a2}
C {devices/lab_pin.sym} 4580 1030 2 1 {name=l209 lab=bit2}
C {devices/lab_pin.sym} 4560 1000 2 1 {name=l210 lab=vss}
T {* 50 kohm with its driver, 0.5 % sigma} 4640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5000 0 0 0 {name=Rleg_a1
L=49.45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5000 -30 2 1 {name=l211 lab=ladder_a1}
C {devices/lab_pin.sym} 5000 30 2 1 {name=l212 lab=bit1}
C {devices/lab_pin.sym} 4980 0 2 1 {name=l213 lab=vss}
T {* 50 kohm with its driver, 0.5 % sigma} 5060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5000 200 0 0 {name=Rleg_a0
L=49.45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5000 170 2 1 {name=l214 lab=ladder_a0}
C {devices/lab_pin.sym} 5000 230 2 1 {name=l215 lab=bit0}
C {devices/lab_pin.sym} 4980 200 2 1 {name=l216 lab=vss}
T {* 50 kohm with its driver, 0.5 % sigma} 5060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5000 400 0 0 {name=Rseries_a7_1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5000 370 2 1 {name=l217 lab=trim_n}
C {devices/lab_pin.sym} 5000 430 2 1 {name=l218 lab=ladder_a6}
C {devices/lab_pin.sym} 4980 400 2 1 {name=l219 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 5060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5000 600 0 0 {name=Rseries_a7_2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5000 570 2 1 {name=l220 lab=trim_n}
C {devices/lab_pin.sym} 5000 630 2 1 {name=l221 lab=ladder_a6}
C {devices/lab_pin.sym} 4980 600 2 1 {name=l222 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 5060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5000 800 0 0 {name=Rseries_a6_1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5000 770 2 1 {name=l223 lab=ladder_a6}
C {devices/lab_pin.sym} 5000 830 2 1 {name=l224 lab=ladder_a5}
C {devices/lab_pin.sym} 4980 800 2 1 {name=l225 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 5060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5000 1000 0 0 {name=Rseries_a6_2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5000 970 2 1 {name=l226 lab=ladder_a6}
C {devices/lab_pin.sym} 5000 1030 2 1 {name=l227 lab=ladder_a5}
C {devices/lab_pin.sym} 4980 1000 2 1 {name=l228 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 5060 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5420 0 0 0 {name=Rseries_a5_1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5420 -30 2 1 {name=l229 lab=ladder_a5}
C {devices/lab_pin.sym} 5420 30 2 1 {name=l230 lab=ladder_a4}
C {devices/lab_pin.sym} 5400 0 2 1 {name=l231 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 5480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5420 200 0 0 {name=Rseries_a5_2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5420 170 2 1 {name=l232 lab=ladder_a5}
C {devices/lab_pin.sym} 5420 230 2 1 {name=l233 lab=ladder_a4}
C {devices/lab_pin.sym} 5400 200 2 1 {name=l234 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 5480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5420 400 0 0 {name=Rseries_a4_1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5420 370 2 1 {name=l235 lab=ladder_a4}
C {devices/lab_pin.sym} 5420 430 2 1 {name=l236 lab=ladder_a3}
C {devices/lab_pin.sym} 5400 400 2 1 {name=l237 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 5480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5420 600 0 0 {name=Rseries_a4_2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5420 570 2 1 {name=l238 lab=ladder_a4}
C {devices/lab_pin.sym} 5420 630 2 1 {name=l239 lab=ladder_a3}
C {devices/lab_pin.sym} 5400 600 2 1 {name=l240 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 5480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5420 800 0 0 {name=Rseries_a3_1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5420 770 2 1 {name=l241 lab=ladder_a3}
C {devices/lab_pin.sym} 5420 830 2 1 {name=l242 lab=ladder_a2}
C {devices/lab_pin.sym} 5400 800 2 1 {name=l243 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 5480 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5420 1000 0 0 {name=Rseries_a3_2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5420 970 2 1 {name=l244 lab=ladder_a3}
C {devices/lab_pin.sym} 5420 1030 2 1 {name=l245 lab=ladder_a2}
C {devices/lab_pin.sym} 5400 1000 2 1 {name=l246 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 5480 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5840 0 0 0 {name=Rseries_a2_1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5840 -30 2 1 {name=l247 lab=ladder_a2}
C {devices/lab_pin.sym} 5840 30 2 1 {name=l248 lab=ladder_a1}
C {devices/lab_pin.sym} 5820 0 2 1 {name=l249 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 5900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5840 200 0 0 {name=Rseries_a2_2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5840 170 2 1 {name=l250 lab=ladder_a2}
C {devices/lab_pin.sym} 5840 230 2 1 {name=l251 lab=ladder_a1}
C {devices/lab_pin.sym} 5820 200 2 1 {name=l252 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 5900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5840 400 0 0 {name=Rseries_a1_1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5840 370 2 1 {name=l253 lab=ladder_a1}
C {devices/lab_pin.sym} 5840 430 2 1 {name=l254 lab=ladder_a0}
C {devices/lab_pin.sym} 5820 400 2 1 {name=l255 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 5900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5840 600 0 0 {name=Rseries_a1_2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5840 570 2 1 {name=l256 lab=ladder_a1}
C {devices/lab_pin.sym} 5840 630 2 1 {name=l257 lab=ladder_a0}
C {devices/lab_pin.sym} 5820 600 2 1 {name=l258 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 5900 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5840 800 0 0 {name=Rend_a
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5840 770 2 1 {name=l259 lab=ladder_a0}
C {devices/lab_pin.sym} 5840 830 2 1 {name=l260 lab=vss}
C {devices/lab_pin.sym} 5820 800 2 1 {name=l261 lab=vss}
T {* 50 kohm, no driver in series} 5900 840 0 0 0.2 0.2 {}
T {Ladder b, trim_p falls with the code} 6460 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6460 0 0 0 {name=Rleg_b7
L=49.45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6460 -30 2 1 {name=l262 lab=trim_p}
C {devices/lab_pin.sym} 6460 30 2 1 {name=l263 lab=bit7}
C {devices/lab_pin.sym} 6440 0 2 1 {name=l264 lab=vss}
T {* 50 kohm with its driver, 0.5 % sigma} 6520 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6460 200 0 0 {name=Rleg_b6
L=49.45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6460 170 2 1 {name=l265 lab=ladder_b6}
C {devices/lab_pin.sym} 6460 230 2 1 {name=l266 lab=bit6_n}
C {devices/lab_pin.sym} 6440 200 2 1 {name=l267 lab=vss}
T {* 50 kohm with its driver, 0.5 % sigma} 6520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6460 400 0 0 {name=Rleg_b5
L=49.45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6460 370 2 1 {name=l268 lab=ladder_b5}
C {devices/lab_pin.sym} 6460 430 2 1 {name=l269 lab=bit5_n}
C {devices/lab_pin.sym} 6440 400 2 1 {name=l270 lab=vss}
T {* 50 kohm with its driver, 0.5 % sigma} 6520 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6460 600 0 0 {name=Rleg_b4
L=49.45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6460 570 2 1 {name=l271 lab=ladder_b4}
C {devices/lab_pin.sym} 6460 630 2 1 {name=l272 lab=bit4_n}
C {devices/lab_pin.sym} 6440 600 2 1 {name=l273 lab=vss}
T {* 50 kohm with its driver, 0.5 % sigma} 6520 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6460 800 0 0 {name=Rleg_b3
L=49.45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6460 770 2 1 {name=l274 lab=ladder_b3}
C {devices/lab_pin.sym} 6460 830 2 1 {name=l275 lab=bit3_n}
C {devices/lab_pin.sym} 6440 800 2 1 {name=l276 lab=vss}
T {* 50 kohm with its driver, 0.5 % sigma} 6520 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6460 1000 0 0 {name=Rleg_b2
L=49.45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6460 970 2 1 {name=l277 lab=ladder_b2}
C {devices/lab_pin.sym} 6460 1030 2 1 {name=l278 lab=bit2_n}
C {devices/lab_pin.sym} 6440 1000 2 1 {name=l279 lab=vss}
T {* 50 kohm with its driver, 0.5 % sigma} 6520 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6880 0 0 0 {name=Rleg_b1
L=49.45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6880 -30 2 1 {name=l280 lab=ladder_b1}
C {devices/lab_pin.sym} 6880 30 2 1 {name=l281 lab=bit1_n}
C {devices/lab_pin.sym} 6860 0 2 1 {name=l282 lab=vss}
T {* 50 kohm with its driver, 0.5 % sigma} 6940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6880 200 0 0 {name=Rleg_b0
L=49.45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6880 170 2 1 {name=l283 lab=ladder_b0}
C {devices/lab_pin.sym} 6880 230 2 1 {name=l284 lab=bit0_n}
C {devices/lab_pin.sym} 6860 200 2 1 {name=l285 lab=vss}
T {* 50 kohm with its driver, 0.5 % sigma} 6940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6880 400 0 0 {name=Rseries_b7_1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6880 370 2 1 {name=l286 lab=trim_p}
C {devices/lab_pin.sym} 6880 430 2 1 {name=l287 lab=ladder_b6}
C {devices/lab_pin.sym} 6860 400 2 1 {name=l288 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 6940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6880 600 0 0 {name=Rseries_b7_2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6880 570 2 1 {name=l289 lab=trim_p}
C {devices/lab_pin.sym} 6880 630 2 1 {name=l290 lab=ladder_b6}
C {devices/lab_pin.sym} 6860 600 2 1 {name=l291 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 6940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6880 800 0 0 {name=Rseries_b6_1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6880 770 2 1 {name=l292 lab=ladder_b6}
C {devices/lab_pin.sym} 6880 830 2 1 {name=l293 lab=ladder_b5}
C {devices/lab_pin.sym} 6860 800 2 1 {name=l294 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 6940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6880 1000 0 0 {name=Rseries_b6_2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6880 970 2 1 {name=l295 lab=ladder_b6}
C {devices/lab_pin.sym} 6880 1030 2 1 {name=l296 lab=ladder_b5}
C {devices/lab_pin.sym} 6860 1000 2 1 {name=l297 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 6940 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 7300 0 0 0 {name=Rseries_b5_1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7300 -30 2 1 {name=l298 lab=ladder_b5}
C {devices/lab_pin.sym} 7300 30 2 1 {name=l299 lab=ladder_b4}
C {devices/lab_pin.sym} 7280 0 2 1 {name=l300 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 7360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 7300 200 0 0 {name=Rseries_b5_2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7300 170 2 1 {name=l301 lab=ladder_b5}
C {devices/lab_pin.sym} 7300 230 2 1 {name=l302 lab=ladder_b4}
C {devices/lab_pin.sym} 7280 200 2 1 {name=l303 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 7360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 7300 400 0 0 {name=Rseries_b4_1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7300 370 2 1 {name=l304 lab=ladder_b4}
C {devices/lab_pin.sym} 7300 430 2 1 {name=l305 lab=ladder_b3}
C {devices/lab_pin.sym} 7280 400 2 1 {name=l306 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 7360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 7300 600 0 0 {name=Rseries_b4_2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7300 570 2 1 {name=l307 lab=ladder_b4}
C {devices/lab_pin.sym} 7300 630 2 1 {name=l308 lab=ladder_b3}
C {devices/lab_pin.sym} 7280 600 2 1 {name=l309 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 7360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 7300 800 0 0 {name=Rseries_b3_1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7300 770 2 1 {name=l310 lab=ladder_b3}
C {devices/lab_pin.sym} 7300 830 2 1 {name=l311 lab=ladder_b2}
C {devices/lab_pin.sym} 7280 800 2 1 {name=l312 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 7360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 7300 1000 0 0 {name=Rseries_b3_2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7300 970 2 1 {name=l313 lab=ladder_b3}
C {devices/lab_pin.sym} 7300 1030 2 1 {name=l314 lab=ladder_b2}
C {devices/lab_pin.sym} 7280 1000 2 1 {name=l315 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 7360 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 7720 0 0 0 {name=Rseries_b2_1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7720 -30 2 1 {name=l316 lab=ladder_b2}
C {devices/lab_pin.sym} 7720 30 2 1 {name=l317 lab=ladder_b1}
C {devices/lab_pin.sym} 7700 0 2 1 {name=l318 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 7780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 7720 200 0 0 {name=Rseries_b2_2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7720 170 2 1 {name=l319 lab=ladder_b2}
C {devices/lab_pin.sym} 7720 230 2 1 {name=l320 lab=ladder_b1}
C {devices/lab_pin.sym} 7700 200 2 1 {name=l321 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 7780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 7720 400 0 0 {name=Rseries_b1_1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7720 370 2 1 {name=l322 lab=ladder_b1}
C {devices/lab_pin.sym} 7720 430 2 1 {name=l323 lab=ladder_b0}
C {devices/lab_pin.sym} 7700 400 2 1 {name=l324 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 7780 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 7720 600 0 0 {name=Rseries_b1_2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7720 570 2 1 {name=l325 lab=ladder_b1}
C {devices/lab_pin.sym} 7720 630 2 1 {name=l326 lab=ladder_b0}
C {devices/lab_pin.sym} 7700 600 2 1 {name=l327 lab=vss}
T {* two legs in parallel are the 25 kohm series element} 7780 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 7720 800 0 0 {name=Rend_b
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7720 770 2 1 {name=l328 lab=ladder_b0}
C {devices/lab_pin.sym} 7720 830 2 1 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 7700 800 2 1 {name=l330 lab=vss}
T {* 50 kohm, no driver in series} 7780 840 0 0 0.2 0.2 {}
T {Trim gate network} 8340 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 8340 0 0 0 {name=Rattenuate
L=12.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 8340 -30 2 1 {name=l331 lab=trim_p}
C {devices/lab_pin.sym} 8340 30 2 1 {name=l332 lab=trim_n}
C {devices/lab_pin.sym} 8320 0 2 1 {name=l333 lab=vss}
T {* 13.5 kohm across the ladders, 2.8 mV a code at the gates} 8400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 8340 200 0 0 {name=Rlift_p
L=30
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 8340 170 2 1 {name=l334 lab=vdd}
C {devices/lab_pin.sym} 8340 230 2 1 {name=l335 lab=trim_p}
C {devices/lab_pin.sym} 8320 200 2 1 {name=l336 lab=vss}
T {* 220 kohm lifts the gates to 1.0 V, the input common mode} 8400 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 8340 400 0 0 {name=Rlift_n
L=30
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 8340 370 2 1 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 8340 430 2 1 {name=l338 lab=trim_n}
C {devices/lab_pin.sym} 8320 400 2 1 {name=l339 lab=vss}
T {* 220 kohm lifts the gates to 1.0 V, the input common mode} 8400 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8340 600 0 0 {name=Cdecouple_p
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 8340 570 2 1 {name=l340 lab=trim_p}
C {devices/lab_pin.sym} 8340 630 2 1 {name=l341 lab=vss}
T {* 0.2 pF holds the gates through kickback, 0.1 mV kT/C} 8400 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8340 800 0 0 {name=Cdecouple_n
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 8340 770 2 1 {name=l342 lab=trim_n}
C {devices/lab_pin.sym} 8340 830 2 1 {name=l343 lab=vss}
T {* 0.2 pF holds the gates through kickback, 0.1 mV kT/C} 8400 840 0 0 0.2 0.2 {}
