v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shunt load, two halves of 72 ohm
8 x (5.73 x 8.9 um) each: 325 ohm/sq body + head = 578 ohm a strip
r_l = r_s + 2 r_on = 144 ohm differential at tt
res high and low: 159 and 127 ohm} -100 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R1 W=5.73 L=8.9 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 0 -130 0 0 {name=p1 lab=IFP}
C {lab_pin.sym} 0 -70 0 0 {name=p2 lab=VMCM}
C {lab_pin.sym} -20 -100 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R2 W=5.73 L=8.9 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 0 70 0 0 {name=p4 lab=VMCM}
C {lab_pin.sym} 0 130 0 0 {name=p5 lab=IFN}
C {lab_pin.sym} -20 100 0 0 {name=p6 lab=VSS}
T {c_l 10 pf: holds v_if over an lo period
so r_in falls from 2 r_on + r_l toward the block-lo match
s11 at ss flat above 5 pf: 2x margin, half the area of 20 pf} 300 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=p7 lab=IFP}
C {lab_pin.sym} 400 30 0 0 {name=p8 lab=IFN}
T {tap decoupling 5 pf
1.5 kohm follower: 7.5 ns} 600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=p9 lab=VMCM}
C {lab_pin.sym} 700 30 0 0 {name=p10 lab=VSS}
C {iopin.sym} -300 -250 0 0 {name=p11 lab=VSS}
C {iopin.sym} -300 -220 0 0 {name=p12 lab=IFP}
C {iopin.sym} -300 -190 0 0 {name=p13 lab=IFN}
C {iopin.sym} -300 -160 0 0 {name=p14 lab=VMCM}
