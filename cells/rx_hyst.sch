v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock restorer with hysteresis} 0 -200 0 0 0.6 0.6 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss}
T {Input pair with diode and cross-coupled loads: the cross-coupled pair sets the hysteresis} 400 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=Mtail
L=1
W=60
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 630 2 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 380 660 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 420 690 2 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 420 660 2 1 {name=l4 lab=vss}
T {* 300 uA at tt from the 5 uA/um mirror, so the stage follows the 24 mV fundamental at ss and -40 C} 460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=Minput_p
L=0.15
W=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 410 2 1 {name=l5 lab=stage_n}
C {devices/lab_pin.sym} 380 440 0 0 {name=l6 lab=in_p}
C {devices/lab_pin.sym} 420 470 2 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 440 2 1 {name=l8 lab=vss}
T {* wide, so the tail keeps its headroom at 1.0 V input} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 440 0 0 {name=Minput_n
L=0.15
W=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 410 2 1 {name=l9 lab=stage_p}
C {devices/lab_pin.sym} 680 440 0 0 {name=l10 lab=in_n}
C {devices/lab_pin.sym} 720 470 2 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 720 440 2 1 {name=l12 lab=vss}
T {* matches Minput_p} 760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mload_n
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 2 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=stage_n}
C {devices/lab_pin.sym} 420 30 2 1 {name=l15 lab=stage_n}
C {devices/lab_pin.sym} 420 0 2 1 {name=l16 lab=vdd}
T {* diode load, outputs at 0.91 V at tt and 0.67 V at ss and -40 C} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mload_p
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 2 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 lab=stage_p}
C {devices/lab_pin.sym} 720 30 2 1 {name=l19 lab=stage_p}
C {devices/lab_pin.sym} 720 0 2 1 {name=l20 lab=vdd}
T {* matches Mload_n} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mcross_n
L=0.15
W=10.4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 2 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=stage_p}
C {devices/lab_pin.sym} 1020 30 2 1 {name=l23 lab=stage_n}
C {devices/lab_pin.sym} 1020 0 2 1 {name=l24 lab=vdd}
T {* 1.3 of the diode, trips near 4.5 mV at tt} 1060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=Mcross_p
L=0.15
W=10.4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 2 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l26 lab=stage_n}
C {devices/lab_pin.sym} 1320 30 2 1 {name=l27 lab=stage_p}
C {devices/lab_pin.sym} 1320 0 2 1 {name=l28 lab=vdd}
T {* matches Mcross_n} 1360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 660 0 0 {name=Cbias model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 630 2 1 {name=l29 lab=ibias}
C {devices/lab_pin.sym} 1000 690 2 1 {name=l30 lab=vss}
T {* 200 fF holds the mirror line against the tail's kick} 1060 700 0 0 0.2 0.2 {}
T {Two converters to full swing, pfet copies of the stage currents against an nfet mirror, one for each polarity} 1900 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=Msource_a
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1920 30 2 1 {name=l31 lab=convert_a}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l32 lab=stage_n}
C {devices/lab_pin.sym} 1920 -30 2 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1920 0 2 1 {name=l34 lab=vdd}
T {* half the diode load, 48 uA at balance at tt} 1960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=Mfeed_a
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 30 2 1 {name=l35 lab=sink_a}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l36 lab=stage_p}
C {devices/lab_pin.sym} 2220 -30 2 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 2220 0 2 1 {name=l38 lab=vdd}
T {* matches the source} 2260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 440 0 0 {name=Mdiode_a
L=0.3
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 410 2 1 {name=l39 lab=sink_a}
C {devices/lab_pin.sym} 2180 440 0 0 {name=l40 lab=sink_a}
C {devices/lab_pin.sym} 2220 470 2 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2220 440 2 1 {name=l42 lab=vss}
T {* mirror, 0.3 um for a steadier ratio} 2260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 440 0 0 {name=Msink_a
L=0.3
W=2.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1920 410 2 1 {name=l43 lab=convert_a}
C {devices/lab_pin.sym} 1880 440 0 0 {name=l44 lab=sink_a}
C {devices/lab_pin.sym} 1920 470 2 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1920 440 2 1 {name=l46 lab=vss}
T {* 1.3 of the diode, so both converters rest low near balance, and lower than 1.45 to shift the duty up at ss} 1960 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=Msource_b
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2820 30 2 1 {name=l47 lab=convert_b}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l48 lab=stage_p}
C {devices/lab_pin.sym} 2820 -30 2 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2820 0 2 1 {name=l50 lab=vdd}
T {* matches source a} 2860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 0 0 0 {name=Mfeed_b
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3120 30 2 1 {name=l51 lab=sink_b}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l52 lab=stage_n}
C {devices/lab_pin.sym} 3120 -30 2 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 3120 0 2 1 {name=l54 lab=vdd}
T {* matches the source} 3160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 440 0 0 {name=Mdiode_b
L=0.3
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3120 410 2 1 {name=l55 lab=sink_b}
C {devices/lab_pin.sym} 3080 440 0 0 {name=l56 lab=sink_b}
C {devices/lab_pin.sym} 3120 470 2 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 3120 440 2 1 {name=l58 lab=vss}
T {* matches diode a} 3160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 440 0 0 {name=Msink_b
L=0.3
W=2.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2820 410 2 1 {name=l59 lab=convert_b}
C {devices/lab_pin.sym} 2780 440 0 0 {name=l60 lab=sink_b}
C {devices/lab_pin.sym} 2820 470 2 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2820 440 2 1 {name=l62 lab=vss}
T {* matches sink a} 2860 480 0 0 0.2 0.2 {}
T {Cross-coupled inverters merge both polarities, the output taps one side and a dummy loads the other} 4000 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=Mlevel_a_p
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 2 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l72 lab=convert_a}
C {devices/lab_pin.sym} 4020 30 2 1 {name=l73 lab=level_a}
C {devices/lab_pin.sym} 4020 0 2 1 {name=l74 lab=vdd}
T {* wide, so the pair leaves the converters' dead band quickly at ss and -40 C} 4060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 220 0 0 {name=Mlevel_a_n
L=0.15
W=1.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4020 190 2 1 {name=l75 lab=level_a}
C {devices/lab_pin.sym} 3980 220 0 0 {name=l76 lab=convert_a}
C {devices/lab_pin.sym} 4020 250 2 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 4020 220 2 1 {name=l78 lab=vss}
T {* pull-down of the same stage} 4060 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 0 0 0 {name=Mlevel_b_p
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4320 -30 2 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l80 lab=convert_b}
C {devices/lab_pin.sym} 4320 30 2 1 {name=l81 lab=level_b}
C {devices/lab_pin.sym} 4320 0 2 1 {name=l82 lab=vdd}
T {* matches level a} 4360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 220 0 0 {name=Mlevel_b_n
L=0.15
W=1.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4320 190 2 1 {name=l83 lab=level_b}
C {devices/lab_pin.sym} 4280 220 0 0 {name=l84 lab=convert_b}
C {devices/lab_pin.sym} 4320 250 2 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 4320 220 2 1 {name=l86 lab=vss}
T {* pull-down of the same stage} 4360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 0 0 0 {name=Mkeep_a_p
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4620 -30 2 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l88 lab=level_b}
C {devices/lab_pin.sym} 4620 30 2 1 {name=l89 lab=level_a}
C {devices/lab_pin.sym} 4620 0 2 1 {name=l90 lab=vdd}
T {* as strong as the level inverters, so the pair flips between the two converters' edges} 4660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 220 0 0 {name=Mkeep_a_n
L=0.15
W=1.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4620 190 2 1 {name=l91 lab=level_a}
C {devices/lab_pin.sym} 4580 220 0 0 {name=l92 lab=level_b}
C {devices/lab_pin.sym} 4620 250 2 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 4620 220 2 1 {name=l94 lab=vss}
T {* pull-down of the same stage} 4660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 0 0 0 {name=Mkeep_b_p
L=0.15
W=3.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4920 -30 2 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l96 lab=level_a}
C {devices/lab_pin.sym} 4920 30 2 1 {name=l97 lab=level_b}
C {devices/lab_pin.sym} 4920 0 2 1 {name=l98 lab=vdd}
T {* 5 % over keep a, because an exactly balanced pair stopped gmin stepping at ff} 4960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 220 0 0 {name=Mkeep_b_n
L=0.15
W=1.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4920 190 2 1 {name=l99 lab=level_b}
C {devices/lab_pin.sym} 4880 220 0 0 {name=l100 lab=level_a}
C {devices/lab_pin.sym} 4920 250 2 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 4920 220 2 1 {name=l102 lab=vss}
T {* pull-down of the same stage} 4960 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 0 0 0 {name=Mfirst_p
L=0.15
W=3.6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5220 -30 2 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l128 lab=level_a}
C {devices/lab_pin.sym} 5220 30 2 1 {name=l129 lab=first}
C {devices/lab_pin.sym} 5220 0 2 1 {name=l130 lab=vdd}
T {* fanout of 4 from the level pair} 5260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 220 0 0 {name=Mfirst_n
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5220 190 2 1 {name=l131 lab=first}
C {devices/lab_pin.sym} 5180 220 0 0 {name=l132 lab=level_a}
C {devices/lab_pin.sym} 5220 250 2 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 5220 220 2 1 {name=l134 lab=vss}
T {* pull-down of the same stage} 5260 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 0 0 0 {name=Mdummy_p
L=0.15
W=3.6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5520 -30 2 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 5480 0 0 0 {name=l136 lab=level_b}
C {devices/lab_pin.sym} 5520 30 2 1 {name=l137 lab=dummy}
C {devices/lab_pin.sym} 5520 0 2 1 {name=l138 lab=vdd}
T {* same gate load on level_b} 5560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 220 0 0 {name=Mdummy_n
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5520 190 2 1 {name=l139 lab=dummy}
C {devices/lab_pin.sym} 5480 220 0 0 {name=l140 lab=level_b}
C {devices/lab_pin.sym} 5520 250 2 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 5520 220 2 1 {name=l142 lab=vss}
T {* pull-down of the same stage} 5560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 0 0 0 {name=Msecond_p
L=0.15
W=9.3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5820 -30 2 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 5780 0 0 0 {name=l144 lab=first}
C {devices/lab_pin.sym} 5820 30 2 1 {name=l145 lab=second}
C {devices/lab_pin.sym} 5820 0 2 1 {name=l146 lab=vdd}
T {* pull-up weaker than the ratio of the others, so the strobe falls late enough to centre the lane's pair skew over corners} 5860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 220 0 0 {name=Msecond_n
L=0.15
W=5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5820 190 2 1 {name=l147 lab=second}
C {devices/lab_pin.sym} 5780 220 0 0 {name=l148 lab=first}
C {devices/lab_pin.sym} 5820 250 2 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 5820 220 2 1 {name=l150 lab=vss}
T {* pull-down of the same stage} 5860 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 0 0 0 {name=Mdrive_p
L=0.15
W=42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 6120 -30 2 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 6080 0 0 0 {name=l152 lab=second}
C {devices/lab_pin.sym} 6120 30 2 1 {name=l153 lab=out}
C {devices/lab_pin.sym} 6120 0 2 1 {name=l154 lab=vdd}
T {* 224 fF of strobe wire and eight delay lines in 55 ps, so the lines see no slow tail} 6160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6100 220 0 0 {name=Mdrive_n
L=0.15
W=17.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 6120 190 2 1 {name=l155 lab=out}
C {devices/lab_pin.sym} 6080 220 0 0 {name=l156 lab=second}
C {devices/lab_pin.sym} 6120 250 2 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 6120 220 2 1 {name=l158 lab=vss}
T {* pull-down of the same stage} 6160 260 0 0 0.2 0.2 {}
