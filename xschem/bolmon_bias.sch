v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier, constant gm} -40 -460 0 0 0.4 0.4 {}
T {Start-up} 860 -460 0 0 0.4 0.4 {}
T {Read the bias as V(nres) / 31.4 kOhm (tt), 2.5 uA a branch.} -40 560 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -380 -440 0 0 {name=p3 lab=IREF}

C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=vgp}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=vgp}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {OTA unit PMOS at 2.5 uA.
L=1 keeps Vsg near 1.2 V at ss_cold,
so the stack fits 1.62 V} 60 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=vgp}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l7 lab=vgn}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l8 lab=VDD}
T {1:1 with M4} 360 -340 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M5 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=vgp}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l11 lab=IREF}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l12 lab=VDD}
T {Two M4 fingers, 5 uA out.
Its drain sits at an NMOS Vgs
in bolmon_biasdist, as M3's does} 660 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 L=1 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l13 lab=vgp}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l14 lab=vgn}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l15 lab=nres}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l16 lab=VSS}
T {Six M1 units (K = 6), which
puts 78 mV on nres at tt} 60 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l17 lab=vgn}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l18 lab=vgn}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l20 lab=VSS}
T {OTA unit NMOS at 2.5 uA,
the same current density as
the OTA's mirrors, so gm tracks 1/R} 360 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_2p85.sym} 20 100 0 0 {name=R1 L=90.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 70 0 0 {name=l21 lab=nres}
C {devices/lab_pin.sym} 20 130 0 0 {name=l22 lab=nres1}
C {devices/lab_pin.sym} 0 100 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 20 250 0 0 {name=R2 L=90.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 220 0 0 {name=l24 lab=nres1}
C {devices/lab_pin.sym} 20 280 0 0 {name=l25 lab=nres2}
C {devices/lab_pin.sym} 0 250 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 20 400 0 0 {name=R3 L=90.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l27 lab=nres2}
C {devices/lab_pin.sym} 20 430 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 0 400 0 0 {name=l29 lab=VSS}
T {Three 10.45 kOhm units of res_high_po,
2.85 um wide like the feedback unit.
The length trims IREF to 5 uA at tt} 80 200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M7 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l31 lab=vgn}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l32 lab=start}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l33 lab=VDD}
T {Weak pull-up, the longest L the
models bin at this width. Its gate on
vgn cuts the running current further} 960 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M8 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l34 lab=start}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l35 lab=vgn}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l37 lab=VSS}
T {Strong against M7, so start
falls well before vgn reaches
its running level} 960 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l38 lab=vgp}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l39 lab=start}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l41 lab=VSS}
T {Pulls vgp down while the cell is off.
Small, so the kick stays a few uA} 1260 -170 0 0 0.2 0.2 {}
