v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Receive termination and bias} 0 -620 0 0 0.5 0.5 {}
C {devices/iopin.sym} 40 -520 0 0 {name=p1 lab=coil_p}
C {devices/iopin.sym} 40 -490 0 0 {name=p2 lab=coil_n}
C {devices/iopin.sym} 40 -460 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} 40 -430 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 -400 0 0 {name=p5 lab=vss}
T {termination} 200 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 260 -440 0 0 {name=R1
W=22.92
L=2.24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 -470 0 0 {name=l1 sig_type=std_logic lab=coil_p}
C {devices/lab_pin.sym} 260 -410 0 0 {name=l2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 240 -440 0 0 {name=l3 sig_type=std_logic lab=vss}
T {* 50 ohm, half the 100 ohm termination} 290 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 -300 0 0 {name=R2
W=22.92
L=2.24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 -330 0 0 {name=l4 sig_type=std_logic lab=coil_n}
C {devices/lab_pin.sym} 260 -270 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l6 sig_type=std_logic lab=vss}
T {* matched to R1} 290 -320 0 0 0.2 0.2 {}
T {common mode} 700 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 760 -440 0 0 {name=R3
L=19
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -470 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 -410 0 0 {name=l8 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 740 -440 0 0 {name=l9 sig_type=std_logic lab=vss}
T {* 60 kohm over 120 kohm puts vcm at two
thirds of vdd with 10 uA} 790 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 760 -300 0 0 {name=R4
L=38
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -330 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 760 -270 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {* twice the length of R3} 790 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -160 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -190 0 0 {name=l13 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 760 -130 0 0 {name=l14 sig_type=std_logic lab=vss}
T {* 1.8 pF holds vcm against the coil's
common-mode charge} 790 -180 0 0 0.2 0.2 {}
