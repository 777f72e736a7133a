* two string bottoms in the form of an rc extraction: bH shares 2 Ohm with the sense tap, bL 0.5 Ohm
.subckt core VSS IN SENSE OUT
X1 xfb_bh__h1 h15 VSS sky130_fd_pr__res_high_po_2p85 l=86.54
R1 xfb_bh__h1 xfb_bh__a 2
R2 xfb_bh__a xfb_bh__f 1
R3 xfb_bh__a xfb_bh__s 5
X2 xfb_bh__f selh IN__p1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 IN__p2 sell xfb_bh__f VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X4 xfb_bh__s selh SENSE__p1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X5 xfb_bh OUT sky130_fd_pr__cap_mim_m3_1 l=23.26 w=23.26
R4 xfb_bh xfb_bh__h1 0.1
X6 xfb_bl__h1 l3 VSS sky130_fd_pr__res_high_po_2p85 l=86.54
R5 xfb_bl__h1 xfb_bl__b 0.5
R6 xfb_bl__b xfb_bl__f 3
R7 xfb_bl__b xfb_bl__s 4
X7 xfb_bl__f sell IN__p3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X8 xfb_bl__s sell SENSE__p2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
