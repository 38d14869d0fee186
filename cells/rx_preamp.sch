v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Receive preamplifier} 0 -1900 0 0 0.5 0.5 {}
C {devices/ipin.sym} 40 -1800 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} 40 -1770 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} 40 -1740 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} 40 -1710 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} 40 -1680 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} 40 -1650 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 -1620 0 0 {name=p7 lab=vss}
T {stage 1} 200 -1600 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 -1500 0 0 {name=R2
L=5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 -1530 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 -1470 0 0 {name=l2 sig_type=std_logic lab=stage1_n}
C {devices/lab_pin.sym} 240 -1500 0 1 {name=l3 sig_type=std_logic lab=vss}
T {* matched to R1} 290 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 560 -1500 0 0 {name=R1
L=5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -1530 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 -1470 0 0 {name=l5 sig_type=std_logic lab=stage1_p}
C {devices/lab_pin.sym} 540 -1500 0 1 {name=l6 sig_type=std_logic lab=vss}
T {* 355 ohm, stage gain 7.3 behind the cascode} 590 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -1350 0 0 {name=M3
W=8
L=0.15
nf=2
mult=22
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -1380 0 0 {name=l7 sig_type=std_logic lab=stage1_n}
C {devices/lab_pin.sym} 220 -1350 0 1 {name=l8 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 260 -1320 0 0 {name=l9 sig_type=std_logic lab=cascode1_n}
C {devices/lab_pin.sym} 260 -1350 0 0 {name=l10 sig_type=std_logic lab=vss}
T {* cascode keeps Miller charge off the input} 290 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -1350 0 0 {name=M4
W=8
L=0.15
nf=2
mult=22
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -1380 0 0 {name=l11 sig_type=std_logic lab=stage1_p}
C {devices/lab_pin.sym} 520 -1350 0 1 {name=l12 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 560 -1320 0 0 {name=l13 sig_type=std_logic lab=cascode1_p}
C {devices/lab_pin.sym} 560 -1350 0 0 {name=l14 sig_type=std_logic lab=vss}
T {* matched to M3} 590 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -1200 0 0 {name=M1
W=16
L=0.3
nf=2
mult=22
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -1230 0 0 {name=l15 sig_type=std_logic lab=cascode1_n}
C {devices/lab_pin.sym} 220 -1200 0 1 {name=l16 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 260 -1170 0 0 {name=l17 sig_type=std_logic lab=source1}
C {devices/lab_pin.sym} 260 -1200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {* 21 mS a side for 0.1 mV input noise} 290 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -1200 0 0 {name=M2
W=16
L=0.3
nf=2
mult=22
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -1230 0 0 {name=l19 sig_type=std_logic lab=cascode1_p}
C {devices/lab_pin.sym} 520 -1200 0 1 {name=l20 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 560 -1170 0 0 {name=l21 sig_type=std_logic lab=source1}
C {devices/lab_pin.sym} 560 -1200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {* matched to M1} 590 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 390 -1050 0 0 {name=M5
W=12
L=0.5
nf=1
mult=50
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 410 -1080 0 0 {name=l23 sig_type=std_logic lab=source1}
C {devices/lab_pin.sym} 370 -1050 0 1 {name=l24 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 410 -1020 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 410 -1050 0 0 {name=l26 sig_type=std_logic lab=vss}
T {* 50 tail units, 2.5 mA} 440 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -1350 0 0 {name=M6
W=3.6
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -1380 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -1350 0 1 {name=l28 sig_type=std_logic lab=stage1_p}
C {devices/lab_pin.sym} 860 -1320 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -1350 0 0 {name=l30 sig_type=std_logic lab=vss}
T {* 27 fF of gate capacitance sets pole 1
near 2 GHz and moves less over corners than MIM} 890 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -1200 0 0 {name=M7
W=3.6
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -1230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -1200 0 1 {name=l32 sig_type=std_logic lab=stage1_n}
C {devices/lab_pin.sym} 860 -1170 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -1200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {* matched to M6} 890 -1220 0 0 0.2 0.2 {}
T {cascode bias} 1040 -1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1100 -1000 0 0 {name=R3
L=10
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -1030 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -970 0 0 {name=l36 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1080 -1000 0 1 {name=l37 sig_type=std_logic lab=vss}
T {* cascode gates at 0.86 vdd} 1130 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1400 -1000 0 0 {name=R4
L=60
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -1030 0 0 {name=l38 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1400 -970 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -1000 0 1 {name=l40 sig_type=std_logic lab=vss}
T {* six times R3, 5 uA} 1430 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -1000 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -1030 0 0 {name=l41 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1700 -970 0 0 {name=l42 sig_type=std_logic lab=vss}
T {* 0.5 pF holds the cascode gates} 1730 -1020 0 0 0.2 0.2 {}
T {stage 2} 1400 -1600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -1500 0 0 {name=M36
W=8.4
L=0.42
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -1530 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -1500 0 1 {name=l197 sig_type=std_logic lab=load_gate_n}
C {devices/lab_pin.sym} 1460 -1470 0 0 {name=l198 sig_type=std_logic lab=stage2_n}
C {devices/lab_pin.sym} 1460 -1500 0 0 {name=l199 sig_type=std_logic lab=vss}
T {* matched to M37} 1490 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -1500 0 0 {name=M37
W=8.4
L=0.42
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 -1530 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -1500 0 1 {name=l201 sig_type=std_logic lab=load_gate_p}
C {devices/lab_pin.sym} 1760 -1470 0 0 {name=l202 sig_type=std_logic lab=stage2_p}
C {devices/lab_pin.sym} 1760 -1500 0 0 {name=l203 sig_type=std_logic lab=vss}
T {* 430 ohm at DC from gm plus gmb, which
sets the stage gain against M9. Body at vss
puts stage2 near 0.84 V} 1790 -1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1460 -1650 0 0 {name=R6
L=8.8
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 -1680 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 -1620 0 0 {name=l44 sig_type=std_logic lab=load_gate_n}
C {devices/lab_pin.sym} 1440 -1650 0 1 {name=l45 sig_type=std_logic lab=vss}
T {* matched to R5} 1490 -1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 -1650 0 0 {name=R5
L=8.8
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 -1680 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -1620 0 0 {name=l47 sig_type=std_logic lab=load_gate_p}
C {devices/lab_pin.sym} 1740 -1650 0 1 {name=l48 sig_type=std_logic lab=vss}
T {* 4.7 kohm with the 35 fF Cgs of M37
puts the load's zero near 1 GHz} 1790 -1670 0 0 0.2 0.2 {}
T {Stage 2 peaks near 1 GHz on purpose. The load turns inductive above
its zero, and the ringing it adds cancels most of the channel cursor one
UI after the peak, which a plain low-pass leaves near 27 % of the peak.} 1400 -1800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -1350 0 0 {name=M8
W=8
L=0.3
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -1380 0 0 {name=l49 sig_type=std_logic lab=stage2_n}
C {devices/lab_pin.sym} 1420 -1350 0 1 {name=l50 sig_type=std_logic lab=stage1_p}
C {devices/lab_pin.sym} 1460 -1320 0 0 {name=l51 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 1460 -1350 0 0 {name=l52 sig_type=std_logic lab=vss}
T {* 2.9 mS a side, gain 1.2 at DC and
1.8 at the peak} 1490 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -1350 0 0 {name=M9
W=8
L=0.3
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 -1380 0 0 {name=l53 sig_type=std_logic lab=stage2_p}
C {devices/lab_pin.sym} 1720 -1350 0 1 {name=l54 sig_type=std_logic lab=stage1_n}
C {devices/lab_pin.sym} 1760 -1320 0 0 {name=l55 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 1760 -1350 0 0 {name=l56 sig_type=std_logic lab=vss}
T {* matched to M8} 1790 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1590 -1200 0 0 {name=M10
W=12
L=0.5
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 -1230 0 0 {name=l57 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 1570 -1200 0 1 {name=l58 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1610 -1170 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1610 -1200 0 0 {name=l60 sig_type=std_logic lab=vss}
T {* 8 tail units, 0.4 mA} 1640 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -1350 0 0 {name=M11
W=8.25
L=1
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -1380 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -1350 0 1 {name=l62 sig_type=std_logic lab=stage2_p}
C {devices/lab_pin.sym} 2060 -1320 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 -1350 0 0 {name=l64 sig_type=std_logic lab=vss}
T {* 117 fF with the load inductance puts the
stage-2 peak at 0.95 GHz, 1.5 times its DC gain} 2090 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -1200 0 0 {name=M12
W=8.25
L=1
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -1230 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -1200 0 1 {name=l66 sig_type=std_logic lab=stage2_n}
C {devices/lab_pin.sym} 2060 -1170 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 -1200 0 0 {name=l68 sig_type=std_logic lab=vss}
T {* matched to M11} 2090 -1220 0 0 0.2 0.2 {}
T {output coupling} 2400 -1600 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 -1500 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -1530 0 0 {name=l69 sig_type=std_logic lab=stage2_p}
C {devices/lab_pin.sym} 2460 -1470 0 0 {name=l70 sig_type=std_logic lab=out_p}
T {* 1 pF, a 9 MHz corner with R7} 2490 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 -1350 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -1380 0 0 {name=l71 sig_type=std_logic lab=stage2_n}
C {devices/lab_pin.sym} 2460 -1320 0 0 {name=l72 sig_type=std_logic lab=out_n}
T {* matched to C2} 2490 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2800 -1500 0 0 {name=R7
L=5
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2800 -1530 0 0 {name=l73 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 2800 -1470 0 0 {name=l74 sig_type=std_logic lab=output_bias}
C {devices/lab_pin.sym} 2780 -1500 0 1 {name=l75 sig_type=std_logic lab=vss}
T {* 16 kohm from the output bias} 2830 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2800 -1350 0 0 {name=R8
L=5
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2800 -1380 0 0 {name=l76 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 2800 -1320 0 0 {name=l77 sig_type=std_logic lab=output_bias}
C {devices/lab_pin.sym} 2780 -1350 0 1 {name=l78 sig_type=std_logic lab=vss}
T {* matched to R7} 2830 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3140 -1500 0 0 {name=R9
L=37.2
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3140 -1530 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3140 -1470 0 0 {name=l80 sig_type=std_logic lab=output_bias}
C {devices/lab_pin.sym} 3120 -1500 0 1 {name=l81 sig_type=std_logic lab=vss}
T {* 1.0 V output common mode at 7 uA} 3170 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3140 -1350 0 0 {name=R10
L=46.5
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3140 -1380 0 0 {name=l82 sig_type=std_logic lab=output_bias}
C {devices/lab_pin.sym} 3140 -1320 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 -1350 0 1 {name=l84 sig_type=std_logic lab=vss}
T {* 1.25 times R9} 3170 -1370 0 0 0.2 0.2 {}
T {gain loop references} 200 -950 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -700 0 0 {name=M13
W=2
L=1
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -730 0 0 {name=l85 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l86 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 260 -670 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -700 0 0 {name=l88 sig_type=std_logic lab=vss}
T {* 20 uA from the ibias line} 290 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -550 0 0 {name=C4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -580 0 0 {name=l89 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 240 -520 0 0 {name=l90 sig_type=std_logic lab=vss}
T {* 0.5 pF holds the ibias gates} 270 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -850 0 0 {name=M14
W=4
L=1
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -880 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -850 0 1 {name=l92 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 560 -820 0 0 {name=l93 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 560 -850 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {* diode of the local PMOS mirror} 590 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -850 0 0 {name=M15
W=4
L=1
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -880 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -850 0 1 {name=l96 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 860 -820 0 0 {name=l97 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 860 -850 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {* 20 uA into the sink diode} 890 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -700 0 0 {name=M16
W=4
L=16
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -730 0 0 {name=l99 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l100 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 860 -670 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -700 0 0 {name=l102 sig_type=std_logic lab=vss}
T {* long units in strong inversion match M17
to M19 within 0.3 %} 890 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -850 0 0 {name=M18
W=4
L=1
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -880 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -850 0 1 {name=l104 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1160 -820 0 0 {name=l105 sig_type=std_logic lab=replica_gate_a}
C {devices/lab_pin.sym} 1160 -850 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {* returns the M17 current so that the
divider stays unloaded} 1190 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -700 0 0 {name=M17
W=4
L=16
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -730 0 0 {name=l107 sig_type=std_logic lab=replica_gate_b}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l108 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1160 -670 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -700 0 0 {name=l110 sig_type=std_logic lab=vss}
T {* 20 uA through R13 sets the replica input
step} 1190 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -400 0 0 {name=M19
W=4
L=16
nf=1
mult=13
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -430 0 0 {name=l111 sig_type=std_logic lab=replica_b}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l112 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1160 -370 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=l114 sig_type=std_logic lab=vss}
T {* 125 uA, the current step the replica must
reach} 1190 -420 0 0 0.2 0.2 {}
T {replica} 1500 -950 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1560 -850 0 0 {name=R11
L=24
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -880 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 -820 0 0 {name=l116 sig_type=std_logic lab=replica_gate_a}
C {devices/lab_pin.sym} 1540 -850 0 1 {name=l117 sig_type=std_logic lab=vss}
T {* replica gates near the input common mode} 1590 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1560 -700 0 0 {name=R12
L=48
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -730 0 0 {name=l118 sig_type=std_logic lab=replica_gate_a}
C {devices/lab_pin.sym} 1560 -670 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 -700 0 1 {name=l120 sig_type=std_logic lab=vss}
T {* twice R11} 1590 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1560 -550 0 0 {name=R13
W=11.46
L=22.2
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -580 0 0 {name=l121 sig_type=std_logic lab=replica_gate_a}
C {devices/lab_pin.sym} 1560 -520 0 0 {name=l122 sig_type=std_logic lab=replica_gate_b}
C {devices/lab_pin.sym} 1540 -550 0 1 {name=l123 sig_type=std_logic lab=vss}
T {* 3.9 kohm, a 75 mV step at 20 uA, and 250
um2 for 0.3 % matching} 1590 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1960 -850 0 0 {name=R14
L=34
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1960 -880 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 -820 0 0 {name=l125 sig_type=std_logic lab=replica_a}
C {devices/lab_pin.sym} 1940 -850 0 1 {name=l126 sig_type=std_logic lab=vss}
T {* 2 kohm, sense gain of the loop} 1990 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2260 -850 0 0 {name=R15
L=34
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2260 -880 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 -820 0 0 {name=l128 sig_type=std_logic lab=replica_b}
C {devices/lab_pin.sym} 2240 -850 0 1 {name=l129 sig_type=std_logic lab=vss}
T {* matched to R14} 2290 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -700 0 0 {name=M20
W=24
L=0.9
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -730 0 0 {name=l130 sig_type=std_logic lab=replica_a}
C {devices/lab_pin.sym} 1920 -700 0 1 {name=l131 sig_type=std_logic lab=replica_gate_a}
C {devices/lab_pin.sym} 1960 -670 0 0 {name=l132 sig_type=std_logic lab=replica_source}
C {devices/lab_pin.sym} 1960 -700 0 0 {name=l133 sig_type=std_logic lab=vss}
T {* inversion level of M1 at three times its
length, tracks M1 within 0.6 % over corners} 1990 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -700 0 0 {name=M21
W=24
L=0.9
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -730 0 0 {name=l134 sig_type=std_logic lab=replica_b}
C {devices/lab_pin.sym} 2220 -700 0 1 {name=l135 sig_type=std_logic lab=replica_gate_b}
C {devices/lab_pin.sym} 2260 -670 0 0 {name=l136 sig_type=std_logic lab=replica_source}
C {devices/lab_pin.sym} 2260 -700 0 0 {name=l137 sig_type=std_logic lab=vss}
T {* matched to M20} 2290 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2090 -550 0 0 {name=M22
W=12
L=0.5
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2110 -580 0 0 {name=l138 sig_type=std_logic lab=replica_source}
C {devices/lab_pin.sym} 2070 -550 0 1 {name=l139 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2110 -520 0 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2110 -550 0 0 {name=l141 sig_type=std_logic lab=vss}
T {* 4 tail units, 0.2 mA} 2140 -570 0 0 0.2 0.2 {}
T {error amplifier and tail follower} 2600 -950 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 -850 0 0 {name=M26
W=16
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 -880 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 -850 0 1 {name=l143 sig_type=std_logic lab=amplifier_mirror}
C {devices/lab_pin.sym} 2660 -820 0 0 {name=l144 sig_type=std_logic lab=amplifier_mirror}
C {devices/lab_pin.sym} 2660 -850 0 0 {name=l145 sig_type=std_logic lab=vdd}
T {* low threshold because the amplifier must
work with its inputs near vdd at start-up,
where pfet_01v8 leaves no headroom} 2690 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 -850 0 0 {name=M27
W=16
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 -880 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 -850 0 1 {name=l147 sig_type=std_logic lab=amplifier_mirror}
C {devices/lab_pin.sym} 2960 -820 0 0 {name=l148 sig_type=std_logic lab=control}
C {devices/lab_pin.sym} 2960 -850 0 0 {name=l149 sig_type=std_logic lab=vdd}
T {* matched to M26, same reason} 2990 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -700 0 0 {name=M24
W=16
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 -730 0 0 {name=l150 sig_type=std_logic lab=amplifier_mirror}
C {devices/lab_pin.sym} 2620 -700 0 1 {name=l151 sig_type=std_logic lab=replica_a}
C {devices/lab_pin.sym} 2660 -670 0 0 {name=l152 sig_type=std_logic lab=amplifier_source}
C {devices/lab_pin.sym} 2660 -700 0 0 {name=l153 sig_type=std_logic lab=vss}
T {* 32 um2 for 1.4 mV offset} 2690 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -700 0 0 {name=M25
W=16
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 -730 0 0 {name=l154 sig_type=std_logic lab=control}
C {devices/lab_pin.sym} 2920 -700 0 1 {name=l155 sig_type=std_logic lab=replica_b}
C {devices/lab_pin.sym} 2960 -670 0 0 {name=l156 sig_type=std_logic lab=amplifier_source}
C {devices/lab_pin.sym} 2960 -700 0 0 {name=l157 sig_type=std_logic lab=vss}
T {* matched to M24} 2990 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2790 -550 0 0 {name=M23
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2810 -580 0 0 {name=l158 sig_type=std_logic lab=amplifier_source}
C {devices/lab_pin.sym} 2770 -550 0 1 {name=l159 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2810 -520 0 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2810 -550 0 0 {name=l161 sig_type=std_logic lab=vss}
T {* 20 uA amplifier tail} 2840 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 -700 0 0 {name=M28
W=0.42
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3260 -730 0 0 {name=l162 sig_type=std_logic lab=control}
C {devices/lab_pin.sym} 3220 -700 0 1 {name=l163 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 3260 -670 0 0 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3260 -700 0 0 {name=l165 sig_type=std_logic lab=vss}
T {* 0.3 uA pull-down so that the loop leaves
the all-on state} 3290 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3260 -550 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3260 -580 0 0 {name=l166 sig_type=std_logic lab=control}
C {devices/lab_pin.sym} 3260 -520 0 0 {name=l167 sig_type=std_logic lab=vss}
T {* 1.8 pF dominant pole of the gain loop} 3290 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 -400 0 0 {name=M29
W=16
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3260 -430 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l169 sig_type=std_logic lab=control}
C {devices/lab_pin.sym} 3260 -370 0 0 {name=l170 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3260 -400 0 0 {name=l171 sig_type=std_logic lab=vss}
T {* follower shifts the control node down to
the tail gates} 3290 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 -250 0 0 {name=M30
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3260 -280 0 0 {name=l172 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3220 -250 0 1 {name=l173 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 3260 -220 0 0 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3260 -250 0 0 {name=l175 sig_type=std_logic lab=vss}
T {* 10 uA follower bias} 3290 -270 0 0 0.2 0.2 {}
T {start-up} 3800 -950 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -850 0 0 {name=M32
W=1
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3860 -880 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3820 -850 0 1 {name=l177 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 3860 -820 0 0 {name=l178 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 3860 -850 0 0 {name=l179 sig_type=std_logic lab=vdd}
T {* 0.7 uA pull-up of the detector} 3890 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 -700 0 0 {name=M31
W=8
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3860 -730 0 0 {name=l180 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 3820 -700 0 1 {name=l181 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3860 -670 0 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3860 -700 0 0 {name=l183 sig_type=std_logic lab=vss}
T {* trips well below every operating point of
the tail line} 3890 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4240 -850 0 0 {name=M34
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4260 -880 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 -850 0 1 {name=l185 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 4260 -820 0 0 {name=l186 sig_type=std_logic lab=start_n}
C {devices/lab_pin.sym} 4260 -850 0 0 {name=l187 sig_type=std_logic lab=vdd}
T {* pull-up of the inverter} 4290 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4240 -700 0 0 {name=M33
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4260 -730 0 0 {name=l188 sig_type=std_logic lab=start_n}
C {devices/lab_pin.sym} 4220 -700 0 1 {name=l189 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 4260 -670 0 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4260 -700 0 0 {name=l191 sig_type=std_logic lab=vss}
T {* inverts the detector} 4290 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4240 -550 0 0 {name=M35
W=1
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4260 -580 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 -550 0 1 {name=l193 sig_type=std_logic lab=start_n}
C {devices/lab_pin.sym} 4260 -520 0 0 {name=l194 sig_type=std_logic lab=control}
C {devices/lab_pin.sym} 4260 -550 0 0 {name=l195 sig_type=std_logic lab=vdd}
T {* 11 uA into the control node, less than the
amplifier's 20 uA} 4290 -570 0 0 0.2 0.2 {}
