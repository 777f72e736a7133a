v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bolmon_ota: three-stage RNMC OTA, one feed-forward stage, double pole-zero cancellation, current-reuse output} -400 -1400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -1300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -1270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -1240 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -1210 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -1180 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -400 -1150 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -400 -1120 0 0 {name=p7 lab=VBPC}
C {devices/ipin.sym} -400 -1090 0 0 {name=p8 lab=VBN}
C {devices/ipin.sym} -400 -1060 0 0 {name=p9 lab=VBNC}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 -600 0 0 {name=RBN L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 -630 0 0 {name=l90 lab=VBN}
C {devices/lab_pin.sym} 3600 -570 0 0 {name=l91 lab=VBNF}
C {devices/lab_pin.sym} 3580 -600 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 -600 0 0 {name=CBN model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 -630 0 0 {name=l93 lab=VBNF}
C {devices/lab_pin.sym} 3800 -570 0 0 {name=l94 lab=VSS}
T {VBN filter, 0.45 MOhm and 3.2 pF (110 kHz): the VBN
diode's flicker noise would reach OUT through M10B} 3600 -700 0 0 0.2 0.2 {}
T {VBN biases M10B, the fixed share of the output pull-down.} -400 -1030 0 0 0.2 0.2 {}

T {Tail} 340 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=MT L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -930 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 420 -870 0 0 {name=l3 lab=CS}
C {devices/lab_pin.sym} 420 -900 0 0 {name=l4 lab=VDD}
T {eight VBP units (20 uA), no cascode so that
the tail keeps 0.15 V at ss_cold, 1.62 V;
20 uA doubles gm1 and halves the pair's
and the loads' input-referred noise power} 480 -930 0 0 0.2 0.2 {}

T {Input pair} 140 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -650 0 0 {name=M1 L=0.45 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -680 0 0 {name=l5 lab=CS}
C {devices/lab_pin.sym} 180 -650 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 220 -620 0 0 {name=l7 lab=P1}
C {devices/lab_pin.sym} 220 -650 0 0 {name=l8 lab=CS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -650 0 0 {name=M2 L=0.45 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -680 0 0 {name=l9 lab=CS}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 620 -620 0 0 {name=l11 lab=P2}
C {devices/lab_pin.sym} 620 -650 0 0 {name=l12 lab=CS}
T {W L = 108 um2 each for an offset sigma of 0.80 mV
(the load mirror adds 0.74), gm1 about 175 uS at 10 uA,
well at CS. L = 0.45 for DC gain, and the tail keeps
0.164 V at sf_cold, 1.62 V. W is held to 240 by the
OTA margin at ff_cold (62.8 deg)} 680 -700 0 0 0.2 0.2 {}

T {Pair cascodes} 140 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -550 0 0 {name=M1C L=0.3 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -580 0 0 {name=l210 lab=P1}
C {devices/lab_pin.sym} 180 -550 0 0 {name=l211 lab=VCP}
C {devices/lab_pin.sym} 220 -520 0 0 {name=l212 lab=A}
C {devices/lab_pin.sym} 220 -550 0 0 {name=l213 lab=CS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -550 0 0 {name=M2C L=0.3 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -580 0 0 {name=l214 lab=P2}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l215 lab=VCP}
C {devices/lab_pin.sym} 620 -520 0 0 {name=l216 lab=X}
C {devices/lab_pin.sym} 620 -550 0 0 {name=l217 lab=CS}
T {hold the pair's Vds at about the drop on RCP, so that
ro1 and ro2 no longer set the gain at X. Eight 5 um fingers
so that MCR is one of them. L = 0.3 lowers Vsg and so lifts
VCP, which MBN needs (0.14 V at ff_hot); well at CS} 680 -580 0 0 0.2 0.2 {}

T {Cascode bias} 4000 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -900 0 0 {name=MBR L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 -930 0 0 {name=l218 lab=VDD}
C {devices/lab_pin.sym} 4080 -900 0 0 {name=l219 lab=VBP}
C {devices/lab_pin.sym} 4120 -870 0 0 {name=l220 lab=CSR}
C {devices/lab_pin.sym} 4120 -900 0 0 {name=l221 lab=VDD}
T {one VBP unit (2.5 uA)} 4180 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -700 0 0 {name=M1R L=0.45 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 -730 0 0 {name=l222 lab=CSR}
C {devices/lab_pin.sym} 4080 -700 0 0 {name=l223 lab=INP}
C {devices/lab_pin.sym} 4120 -670 0 0 {name=l224 lab=VSS}
C {devices/lab_pin.sym} 4120 -700 0 0 {name=l225 lab=CSR}
T {replica of the pair's source, at M1's density with
the 1.25 uA that MBN leaves, so CSR sits at CS} 4180 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 -800 0 0 {name=RCP L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 -830 0 0 {name=l226 lab=CSR}
C {devices/lab_pin.sym} 4500 -770 0 0 {name=l227 lab=DCP}
C {devices/lab_pin.sym} 4480 -800 0 0 {name=l228 lab=VSS}
T {about 130 kOhm: the pair's Vds, 0.08 V at ss_cold to
0.17 V at ff_hot, while the cascodes keep 0.1 V at fs_hot} 4580 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -600 0 0 {name=MCR L=0.3 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -630 0 0 {name=l229 lab=DCP}
C {devices/lab_pin.sym} 4480 -600 0 0 {name=l230 lab=VCP}
C {devices/lab_pin.sym} 4520 -570 0 0 {name=l231 lab=VCP}
C {devices/lab_pin.sym} 4520 -600 0 0 {name=l232 lab=CSR}
T {one cascode finger at its current density} 4580 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -400 0 0 {name=MBN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -430 0 0 {name=l233 lab=VCP}
C {devices/lab_pin.sym} 4480 -400 0 0 {name=l234 lab=VBN}
C {devices/lab_pin.sym} 4520 -370 0 0 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 4520 -400 0 0 {name=l236 lab=VSS}
T {half a VBN unit (1.25 uA)} 4580 -430 0 0 0.2 0.2 {}

T {First-stage load, low-voltage cascode mirror} 140 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M3C L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l14 lab=VBNC}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l15 lab=A3}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M3 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l17 lab=A3}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l19 lab=S3}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M4C L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l21 lab=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l22 lab=VBNC}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l23 lab=X4}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M4 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l25 lab=X4}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l26 lab=A}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l27 lab=S4}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l28 lab=VSS}
T {cascodes at the VBNC unit's density (10 uA in 8 um),
so the mirror keeps its Vds at every corner} 680 -430 0 0 0.2 0.2 {}
T {W/L = 4 at 10 uA, as dense as before; L = 1 keeps
the gate area, and so the pole at A that the
feed-forward path sees, above the unity-gain
frequency although R3 lowers the gm at A} 680 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 220 -80 0 0 {name=R3 L=35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l200 lab=S3}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 620 -80 0 0 {name=R4 L=35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l203 lab=S4}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l204 lab=VSS}
C {devices/lab_pin.sym} 600 -80 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1020 -80 0 0 {name=R14 L=35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -110 0 0 {name=l206 lab=S14}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1000 -80 0 0 {name=l208 lab=VSS}
T {10 kOhm, 1.41 um wide for matching: 0.10 V at 10 uA
degenerates M3, M4 and M14 (gm R about 1.2), which cuts
their noise current (flicker most) and the load's share of
the offset by 2.2; R3 and R4 match better than M3 and M4} 680 -60 0 0 0.2 0.2 {}

T {Feed-forward mirror} 940 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=M14C L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l29 lab=F}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l30 lab=VBNC}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l31 lab=F4}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M14 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l33 lab=F4}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l34 lab=A}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l35 lab=S14}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l36 lab=VSS}
T {copy of M3, M3C and R3, ratio 1:
it takes the M1 branch only, so gmf = gm1 / 2 times 6} 1080 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -900 0 0 {name=M13 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -930 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1280 -900 0 0 {name=l38 lab=F}
C {devices/lab_pin.sym} 1320 -870 0 0 {name=l39 lab=F}
C {devices/lab_pin.sym} 1320 -900 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -900 0 0 {name=M12 L=0.5 W=30 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -930 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1580 -900 0 0 {name=l42 lab=F}
C {devices/lab_pin.sym} 1620 -870 0 0 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 1620 -900 0 0 {name=l44 lab=VDD}
T {diode, 1/6 of M12} 1240 -980 0 0 0.2 0.2 {}
T {feed-forward and output pull-up in one:
six M13 units give gmf = 3 gm1, about 510 uS, and 60 uA,
which M10 sinks, so the feed-forward path
needs no current of its own. L = 0.5 keeps the
gate small and Vdsat under 0.29 V at 1.33 V out} 1680 -980 0 0 0.2 0.2 {}

T {Second stage} 1940 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1000 0 0 {name=M7 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -1030 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1980 -1000 0 0 {name=l46 lab=VBP}
C {devices/lab_pin.sym} 2020 -970 0 0 {name=l47 lab=Y7}
C {devices/lab_pin.sym} 2020 -1000 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -850 0 0 {name=M7C L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -880 0 0 {name=l49 lab=Y7}
C {devices/lab_pin.sym} 1980 -850 0 0 {name=l50 lab=VBPC}
C {devices/lab_pin.sym} 2020 -820 0 0 {name=l51 lab=Y}
C {devices/lab_pin.sym} 2020 -850 0 0 {name=l52 lab=VDD}
T {eight VBP units and their
cascodes (20 uA)} 2080 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=M6 L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l53 lab=Y}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l54 lab=X}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l56 lab=VSS}
T {W/L = 2 at 20 uA: gm2 of about 130 uS stays above gm3,
since with gm2 below gm3 the inner Miller loops lose their
damping as the load falls (they oscillated under 2 pF).
Vgs6 meets A (Vgs3 plus the drop on R3), so the cascodes
see equal Vds. L = 8 for the stage's gain (ro6 sets Y)} 2080 -230 0 0 0.2 0.2 {}

T {Third stage} 2340 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -1000 0 0 {name=R8 L=47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -1030 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2400 -970 0 0 {name=l58 lab=S8}
C {devices/lab_pin.sym} 2380 -1000 0 0 {name=l59 lab=VSS}
T {48 kOhm: degenerates M8 to about 17 uS, so that
gm3 = 6 x 17, about 100 uS. It tracks the bias resistor
like the other gm} 2480 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -850 0 0 {name=M8 L=0.25 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -880 0 0 {name=l60 lab=S8}
C {devices/lab_pin.sym} 2380 -850 0 0 {name=l61 lab=Y}
C {devices/lab_pin.sym} 2420 -820 0 0 {name=l62 lab=G3}
C {devices/lab_pin.sym} 2420 -850 0 0 {name=l63 lab=S8}
T {short, wide, weak inversion and well at its source,
for the least Vsg (L = 0.25 lowers the threshold), so
that Y leaves M6 in saturation at sf, 1.62 V, 85 C} 2480 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=M9 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l64 lab=G3}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l65 lab=G3}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l67 lab=VSS}
T {diode, 1/6 of M10} 2340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=M10 L=1 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 0 0 {name=l68 lab=OUT}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l69 lab=G3}
C {devices/lab_pin.sym} 2820 -170 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2820 -200 0 0 {name=l71 lab=VSS}
T {signal pull-down, 6 x M9; L = 1 for output
resistance (DC gain)} 2880 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -200 0 0 {name=M10B L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -230 0 0 {name=l76 lab=OUT}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l77 lab=VBNF}
C {devices/lab_pin.sym} 3220 -170 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 3220 -200 0 0 {name=l79 lab=VSS}
T {fixed pull-down, 8 VBN units (20 uA): takes a third
of M12's current off M10, so gm3 falls to about 100 uS
without less feed-forward current} 3280 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -450 0 0 {name=CLX model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -480 0 0 {name=l80 lab=OUT}
C {devices/lab_pin.sym} 3200 -420 0 0 {name=l81 lab=VSS}
T {3 pF at OUT, so the OTA never sees a light load while
the next stage's capacitor comes and goes: its load spans
4 to 7.5 pF with the feedback network, not 1 to 4.5 pF,
and the feed-forward path's crossover stays low} 3280 -480 0 0 0.2 0.2 {}

T {Compensation} 1240 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -450 0 0 {name=CC1 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -480 0 0 {name=l72 lab=X}
C {devices/lab_pin.sym} 1300 -420 0 0 {name=l73 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -450 0 0 {name=CC2 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -480 0 0 {name=l74 lab=X}
C {devices/lab_pin.sym} 1600 -420 0 0 {name=l75 lab=Y}
T {Cc1 = CL gm1 / (gmf - gm1) for CL = 4.6 pF, inside the
load range with CLX: gmf = 3 gm1 gives CL / 2, 2.3 pF. We
take 2.6 pF: the loop keeps 60 deg at full scale at
the five corners, for 0.2 us more settling} 1240 -380 0 0 0.2 0.2 {}
T {Cc2 = 1.35 pF. With gm2 = r gm3 the pole pair has
Q^2 = CL / (r Cc2 (CL/Cc1 + 1 - 1/r)^2) without the
parasitics; r is about 1.2 here (130 and 108 uS at tt)} 1540 -340 0 0 0.2 0.2 {}
T {Class-AB control} 5340 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -1000 0 0 {name=MR L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -1030 0 0 {name=l901 lab=VDD}
C {devices/lab_pin.sym} 5380 -1000 0 0 {name=l902 lab=VBP}
C {devices/lab_pin.sym} 5420 -970 0 0 {name=l903 lab=NR}
C {devices/lab_pin.sym} 5420 -1000 0 0 {name=l904 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -850 0 0 {name=MRC L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -880 0 0 {name=l905 lab=NR}
C {devices/lab_pin.sym} 5380 -850 0 0 {name=l906 lab=VBPC}
C {devices/lab_pin.sym} 5420 -820 0 0 {name=l907 lab=N}
C {devices/lab_pin.sym} 5420 -850 0 0 {name=l908 lab=VDD}
T {one VBP unit and its cascode (2.5 uA): the
reference that a copy of M8 is held against.
The cascode keeps N off the filtered VBP line,
which N otherwise modulates near the knee} 5480 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -200 0 0 {name=MK L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -230 0 0 {name=l909 lab=N}
C {devices/lab_pin.sym} 5380 -200 0 0 {name=l910 lab=G3}
C {devices/lab_pin.sym} 5420 -170 0 0 {name=l911 lab=VSS}
C {devices/lab_pin.sym} 5420 -200 0 0 {name=l912 lab=VSS}
T {half of M9: copies half of M8's current, so
the boost starts where M8 falls below two
VBP units (5 uA at tt, 0.6 to 0.9 of its idle)} 5480 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -200 0 0 {name=MD L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 -230 0 0 {name=l913 lab=N}
C {devices/lab_pin.sym} 5780 -200 0 0 {name=l914 lab=N}
C {devices/lab_pin.sym} 5820 -170 0 0 {name=l915 lab=VSS}
C {devices/lab_pin.sym} 5820 -200 0 0 {name=l916 lab=VSS}
T {takes what MK leaves of the
reference: nothing at idle} 5880 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6000 -600 0 0 {name=RF L=1100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6000 -630 0 0 {name=l917 lab=N}
C {devices/lab_pin.sym} 6000 -570 0 0 {name=l918 lab=NF}
C {devices/lab_pin.sym} 5980 -600 0 0 {name=l919 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6100 -450 0 0 {name=CF model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 6100 -480 0 0 {name=l920 lab=NF}
C {devices/lab_pin.sym} 6100 -420 0 0 {name=l921 lab=VSS}
T {1 MOhm and 3.2 pF (50 kHz): the boost follows
the load, not the signal. Fast, it adds to gm3
in the band of the nested Miller loops and takes
their damping; at 200 kHz it cost 2 deg at full scale} 6180 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 -200 0 0 {name=MB L=1 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6220 -230 0 0 {name=l922 lab=F}
C {devices/lab_pin.sym} 6180 -200 0 0 {name=l923 lab=NF}
C {devices/lab_pin.sym} 6220 -170 0 0 {name=l924 lab=VSS}
C {devices/lab_pin.sym} 6220 -200 0 0 {name=l925 lab=VSS}
T {6 x MD into F: M13 and so M12 carry the boost
(36 times MD), so OUT sources 80 uA at
ss_cold with M10 still on} 6280 -230 0 0 0.2 0.2 {}
