v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {final lo inverters, skewed for break before make
n 21 um, p hvt 27 um (weak pull-up), 3/4 of the 48 um quad's 28/36 um
with the load: fall ~20 ps, rise ~55 ps as before
gate net ~0.11 pf: two 36 um switches and the drains (0.15 pf at 48 um)
power c v^2 f a phase: 0.15 pf x 3.24 v2 x 0.915 ghz = 0.44 mw at 48 um,
0.11 pf: 0.33 mw, so ~0.22 mw saved on both phases, plus ~0.05 mw in the buffer
phases cross near 0.44 v, below v_mcm + v_th = 0.81 v
at ff 0.56 v against 0.72 v: the narrowest margin
p is hvt: pfet_01v8 at l 0.15 leaks ~40 na/um at ff, 85 c}} -100 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=M5 L=0.15 W=27 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=p1 lab=GA}
C {lab_pin.sym} -20 -300 0 0 {name=p2 lab=LOA}
C {lab_pin.sym} 20 -330 0 0 {name=p3 lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M6 L=0.15 W=21 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=p5 lab=GA}
C {lab_pin.sym} -20 -150 0 0 {name=p6 lab=LOA}
C {lab_pin.sym} 20 -120 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} 20 -150 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -300 0 0 {name=M7 L=0.15 W=27 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=p9 lab=GB}
C {lab_pin.sym} 280 -300 0 0 {name=p10 lab=LOB}
C {lab_pin.sym} 320 -330 0 0 {name=p11 lab=VDD}
C {lab_pin.sym} 320 -300 0 0 {name=p12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M8 L=0.15 W=21 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=p13 lab=GB}
C {lab_pin.sym} 280 -150 0 0 {name=p14 lab=LOB}
C {lab_pin.sym} 320 -120 0 0 {name=p15 lab=VSS}
C {lab_pin.sym} 320 -150 0 0 {name=p16 lab=VSS}
T {switch quad, lvt, 36 um / 0.15, nf 8 (4.5 um fingers)
r_on = l / (k' w (v_g - v_mcm - v_th)), k' ~ 140 ua/v2 with mobility loss
tt: 1.8 - 0.25 - 0.45 = 1.1 v over, r_on 29 ohm (20 simulated at 48 um, so ~27)
block-lo match at 100 ohm wants 9.5 ohm: 3x the width and lo power
so r_l = r_s + 2 r_on instead; 36 um is the largest switch the 3 mw budget allows
(48 um: 3.27 mw at tt, gt -5.0 db against -9 db, so the width is spent on power)}} -100 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=M1 L=0.15 W=36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=p17 lab=RFP}
C {lab_pin.sym} -20 250 0 0 {name=p18 lab=GA}
C {lab_pin.sym} 20 280 0 0 {name=p19 lab=IFP}
C {lab_pin.sym} 20 250 0 0 {name=p20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 250 0 0 {name=M2 L=0.15 W=36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=p21 lab=RFN}
C {lab_pin.sym} 280 250 0 0 {name=p22 lab=GA}
C {lab_pin.sym} 320 280 0 0 {name=p23 lab=IFN}
C {lab_pin.sym} 320 250 0 0 {name=p24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 250 0 0 {name=M3 L=0.15 W=36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=p25 lab=RFP}
C {lab_pin.sym} 580 250 0 0 {name=p26 lab=GB}
C {lab_pin.sym} 620 280 0 0 {name=p27 lab=IFN}
C {lab_pin.sym} 620 250 0 0 {name=p28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 250 0 0 {name=M4 L=0.15 W=36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=p29 lab=RFN}
C {lab_pin.sym} 880 250 0 0 {name=p30 lab=GB}
C {lab_pin.sym} 920 280 0 0 {name=p31 lab=IFP}
C {lab_pin.sym} 920 250 0 0 {name=p32 lab=VSS}
C {iopin.sym} -300 -400 0 0 {name=p33 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p34 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p35 lab=LOA}
C {ipin.sym} -300 -290 0 0 {name=p36 lab=LOB}
C {iopin.sym} -300 -240 0 0 {name=p37 lab=RFP}
C {iopin.sym} -300 -210 0 0 {name=p38 lab=RFN}
C {iopin.sym} -300 -160 0 0 {name=p39 lab=IFP}
C {iopin.sym} -300 -130 0 0 {name=p40 lab=IFN}
