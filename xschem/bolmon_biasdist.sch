v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference} -60 -460 0 0 0.4 0.4 {}
T {VBP} 260 -460 0 0 0.4 0.4 {}
T {VBPC} 560 -460 0 0 0.4 0.4 {}
T {VBNC} 860 -460 0 0 0.4 0.4 {}
T {VBN} 1160 -460 0 0 0.4 0.4 {}
T {Decoupling} 1460 -460 0 0 0.4 0.4 {}
T {Wire loads} 1810 -460 0 0 0.4 0.4 {}
T {The VBPC and VBNC legs take their current from the IREF gate with no cascode,
so they come up while VBNC is still at 0 V and the cascoded legs can't lock off.} -60 420 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -440 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} -380 -410 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -380 -380 0 0 {name=p5 lab=VBPC}
C {devices/opin.sym} -380 -350 0 0 {name=p6 lab=VBN}
C {devices/opin.sym} -380 -320 0 0 {name=p7 lab=VBNC}

C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M1 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -20 50 0 0 {name=l2 lab=VBNC}
C {devices/lab_pin.sym} 20 80 0 0 {name=l3 lab=nref}
C {devices/lab_pin.sym} 20 50 0 0 {name=l4 lab=VSS}
T {Two cascode units. Holds M2's
drain where the OTA's sinks sit} 60 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=nref}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {Two NMOS units take the
5 uA IREF, 2.5 uA each} 60 150 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 lab=vbpd}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l11 lab=npb}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l12 lab=VDD}
T {OTA unit PMOS, gate
tied to the cascode drain} 360 -360 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l13 lab=npb}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l14 lab=VBPC}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l15 lab=vbpd}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l16 lab=VDD}
T {OTA PMOS cascode unit} 360 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 20 0 0 {name=l17 lab=vbpd}
C {devices/lab_pin.sym} 280 50 0 0 {name=l18 lab=VBNC}
C {devices/lab_pin.sym} 320 80 0 0 {name=l19 lab=nnb}
C {devices/lab_pin.sym} 320 50 0 0 {name=l20 lab=VSS}
T {NMOS cascode unit} 360 0 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l21 lab=nnb}
C {devices/lab_pin.sym} 280 200 0 0 {name=l22 lab=IREF}
C {devices/lab_pin.sym} 320 230 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 0 {name=l24 lab=VSS}
T {One unit, 2.5 uA} 360 150 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M8 L=3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l26 lab=VBPC}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l27 lab=VBPC}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l28 lab=VDD}
T {W/L 1/12 of the unit's. The length
sets VBPC so that the OTA's PMOS
unit keeps 0.2 V above Vdsat} 660 -360 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l29 lab=VBPC}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=IREF}
C {devices/lab_pin.sym} 620 230 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 0 {name=l32 lab=VSS}
T {One unit, no cascode} 660 150 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M9 L=3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l34 lab=VBPC}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l35 lab=VBNC}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l36 lab=VDD}
T {Copy of M8} 960 -340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M10 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l37 lab=VBNC}
C {devices/lab_pin.sym} 880 200 0 0 {name=l38 lab=VBNC}
C {devices/lab_pin.sym} 920 230 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 920 200 0 0 {name=l40 lab=VSS}
T {W/L 1/19 of the unit's. The length
sets VBNC so that the OTA's NMOS
unit keeps 0.2 V above Vdsat} 960 150 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M11 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l42 lab=vbpd}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l43 lab=npe}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l44 lab=VDD}
T {PMOS unit, 2.5 uA} 1260 -340 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=M12 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l45 lab=npe}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l46 lab=VBPC}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l47 lab=VBN}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l48 lab=VDD}
T {PMOS cascode unit} 1260 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 50 0 0 {name=M13 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l49 lab=VBN}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l50 lab=VBNC}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l51 lab=nne}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l52 lab=VSS}
T {NMOS cascode unit} 1260 0 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M14 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l53 lab=nne}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 lab=VBN}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l56 lab=VSS}
T {NMOS unit, gate tied to the cascode
drain, so VBN is the gate voltage for
exactly the PMOS unit's current} 1260 150 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -200 0 0 {name=C1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l57 lab=VBP}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 -200 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 -230 0 0 {name=l59 lab=VBPC}
C {devices/lab_pin.sym} 1650 -170 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 100 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l61 lab=VBN}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 100 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 70 0 0 {name=l63 lab=VBNC}
C {devices/lab_pin.sym} 1650 130 0 0 {name=l64 lab=VSS}
T {0.8 pF each (C1 4 pF, the VBP filter's), bottom plate on the rail that the
gate's source sits on. The bias nodes are 1/gm
(tens of kOhm), so without these a step at the
OTA output kicks them through the mirrors' Cgd,
and VDD noise reaches the PMOS sources alone} 1460 200 0 0 0.2 0.2 {}

C {devices/capa.sym} 1850 -200 0 0 {name=C5 m=1 value=50f footprint=1206 device="ceramic capacitor"}
T {wire load} 1860 -210 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1850 -230 0 0 {name=l65 lab=VBP}
C {devices/lab_pin.sym} 1850 -170 0 0 {name=l66 lab=VSS}
C {devices/capa.sym} 1950 -200 0 0 {name=C6 m=1 value=50f footprint=1206 device="ceramic capacitor"}
T {wire load} 1960 -210 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1950 -230 0 0 {name=l67 lab=VBPC}
C {devices/lab_pin.sym} 1950 -170 0 0 {name=l68 lab=VSS}
C {devices/capa.sym} 1850 100 0 0 {name=C7 m=1 value=50f footprint=1206 device="ceramic capacitor"}
T {wire load} 1860 90 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1850 70 0 0 {name=l69 lab=VBN}
C {devices/lab_pin.sym} 1850 130 0 0 {name=l70 lab=VSS}
C {devices/capa.sym} 1950 100 0 0 {name=C8 m=1 value=50f footprint=1206 device="ceramic capacitor"}
T {wire load} 1960 90 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1950 70 0 0 {name=l71 lab=VBNC}
C {devices/lab_pin.sym} 1950 130 0 0 {name=l72 lab=VSS}
C {devices/capa.sym} 1850 300 0 0 {name=C9 m=1 value=20f footprint=1206 device="ceramic capacitor"}
T {wire load} 1860 290 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1850 270 0 0 {name=l73 lab=IREF}
C {devices/lab_pin.sym} 1850 330 0 0 {name=l74 lab=VSS}
T {Estimated: the bias nets run about
300 um across the OTA, IREF about
100 um from the bias cell} 1810 380 0 0 0.2 0.2 {}

T {VBP filter} 1460 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -600 0 0 {name=RF L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -630 0 0 {name=l80 lab=vbpd}
C {devices/lab_pin.sym} 1500 -570 0 0 {name=l81 lab=VBP}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l82 lab=VDD}
T {about 1 MOhm (res_high_po, folded, n-well on VDD) with C1
(4 pF) gives a 40 kHz pole between the VBP diode and the
OTA's tail and second-stage sources: the diode's and the
reference's noise (half of the output noise without it)
stays out of the 0.15 to 1 MHz band where the loop's noise
gain is 5 or more. The diode node vbpd feeds M6 and M11,
which need no filter. The pole settles in 25 us after
start-up, inside the 40 us that the start-up bench allows} 1560 -640 0 0 0.2 0.2 {}
