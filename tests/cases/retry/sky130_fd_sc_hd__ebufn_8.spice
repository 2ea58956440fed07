* test case: netlists/extracted/sky130_fd_sc_hd__ebufn_8.spice with its capacitors in the order Magic 8.3.629 wrote them in one run, before cinaudit sorted them; kept because ngspice-45 stops point 12 of ebufn_8_z_ss.sp on it

.subckt sky130_fd_sc_hd__ebufn_8 A TE_B VGND VNB VPB VPWR Z
X0 VPWR TE_B a_407_309_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.2444 ps=2.4 w=0.94 l=0.15
X1 a_455_47_n a_301_47_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 Z a_116_47_n a_407_309_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X3 Z a_116_47_n a_455_47_n VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.17225 ps=1.18 w=0.65 l=0.15
X4 a_116_47_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.295 ps=2.59 w=1 l=0.15
X5 a_407_309_n a_116_47_n Z VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X6 VPWR TE_B a_407_309_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15
X7 a_407_309_n TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.38275 pd=1.77 as=0.1269 ps=1.21 w=0.94 l=0.15
X8 VGND a_301_47_n a_455_47_n VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X9 VGND a_301_47_n a_455_47_n VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X10 Z a_116_47_n a_407_309_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X11 a_116_47_n A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.19175 ps=1.89 w=0.65 l=0.15
X12 VGND a_301_47_n a_455_47_n VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X13 a_407_309_n TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15
X14 VGND a_301_47_n a_455_47_n VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X15 a_455_47_n a_116_47_n Z VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X16 VPWR TE_B a_407_309_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15
X17 a_455_47_n a_116_47_n Z VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X18 a_455_47_n a_116_47_n Z VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X19 a_301_47_n TE_B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.11537 ps=1.005 w=0.65 l=0.15
X20 a_455_47_n a_301_47_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.18 as=0.08775 ps=0.92 w=0.65 l=0.15
X21 a_301_47_n TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.1775 ps=1.355 w=1 l=0.15
X22 a_455_47_n a_301_47_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X23 a_455_47_n a_301_47_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X24 a_407_309_n a_116_47_n Z VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X25 Z a_116_47_n a_455_47_n VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X26 Z a_116_47_n a_455_47_n VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X27 VPWR A a_116_47_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1775 pd=1.355 as=0.135 ps=1.27 w=1 l=0.15
X28 Z a_116_47_n a_407_309_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.38275 ps=1.77 w=1 l=0.15
X29 Z a_116_47_n a_455_47_n VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X30 a_407_309_n TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15
X31 VGND A a_116_47_n VNB sky130_fd_pr__nfet_01v8 ad=0.11537 pd=1.005 as=0.08775 ps=0.92 w=0.65 l=0.15
X32 VPWR TE_B a_407_309_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15
X33 a_407_309_n a_116_47_n Z VPB sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.56 as=0.135 ps=1.27 w=1 l=0.15
X34 Z a_116_47_n a_407_309_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X35 a_407_309_n TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15
X36 a_455_47_n a_116_47_n Z VNB sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.08775 ps=0.92 w=0.65 l=0.15
X37 a_407_309_n a_116_47_n Z VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
C0 VPB a_407_309_n 0.02447f
C1 VPB VGND 0.00568f
C2 TE_B VPWR 0.17389f
C3 a_407_309_n a_116_47_n 0.13585f
C4 Z a_301_47_n 0.3514f
C5 VPB a_455_47_n 0
C6 VGND a_116_47_n 0.40943f
C7 VPB A 0.07281f
C8 VGND a_407_309_n 0.00831f
C9 a_455_47_n a_116_47_n 0.12271f
C10 A a_116_47_n 0.11731f
C11 VGND a_455_47_n 0.89507f
C12 VGND A 0.07372f
C13 VPB a_301_47_n 0.03967f
C14 TE_B Z 0.10178f
C15 a_301_47_n a_116_47_n 0.22106f
C16 a_407_309_n a_301_47_n 0.05154f
C17 VGND a_301_47_n 0.21263f
C18 a_455_47_n a_301_47_n 0.47912f
C19 VPB TE_B 0.3407f
C20 A a_301_47_n 0.00156f
C21 Z VPWR 0.06237f
C22 TE_B a_116_47_n 0.16132f
C23 a_407_309_n TE_B 0.09941f
C24 VGND TE_B 0.0605f
C25 a_455_47_n TE_B 0.0022f
C26 VPB VPWR 0.19808f
C27 A TE_B 0.06564f
C28 VPWR a_116_47_n 0.39304f
C29 a_407_309_n VPWR 0.98984f
C30 VGND VPWR 0.06836f
C31 TE_B a_301_47_n 0.41741f
C32 a_455_47_n VPWR 0.0033f
C33 A VPWR 0.08034f
C34 VPB Z 0.02966f
C35 Z a_116_47_n 0.73983f
C36 a_407_309_n Z 0.71432f
C37 VPWR a_301_47_n 0.10572f
C38 VGND Z 0.04586f
C39 a_455_47_n Z 0.34152f
C40 VPB a_116_47_n 0.2625f
C41 VGND VNB 1.03503f
C42 Z VNB 0.06173f
C43 VPWR VNB 0.84678f
C44 TE_B VNB 0.26025f
C45 A VNB 0.18012f
C46 VPB VNB 1.9337f
C47 a_455_47_n VNB 0.03242f
C48 a_407_309_n VNB 0.02023f
C49 a_301_47_n VNB 0.45601f
C50 a_116_47_n VNB 0.50716f
.ends
