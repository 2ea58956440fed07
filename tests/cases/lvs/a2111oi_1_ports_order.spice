* test case for cinaudit lvs: netlists/extracted/sky130_fd_sc_hd__a2111oi_1.spice with A1 and A2 exchanged in the .subckt port order only

.subckt sky130_fd_sc_hd__a2111oi_1 A2 A1 B1 C1 D1 VGND VNB VPB VPWR Y
X0 a_316_297_n C1 a_217_297_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.185 pd=1.37 as=0.1725 ps=1.345 w=1 l=0.15
X1 Y D1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.12513 pd=1.035 as=0.481 ps=2.78 w=0.65 l=0.15
X2 VGND C1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.12513 ps=1.035 w=0.65 l=0.15
X3 a_420_297_n B1 a_316_297_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=1.58 as=0.185 ps=1.37 w=1 l=0.15
X4 VPWR A1 a_420_297_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1375 pd=1.275 as=0.29 ps=1.58 w=1 l=0.15
X5 VGND A2 a_568_47_n VNB sky130_fd_pr__nfet_01v8 ad=0.19175 pd=1.89 as=0.0845 ps=0.91 w=0.65 l=0.15
X6 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.19175 pd=1.24 as=0.12025 ps=1.02 w=0.65 l=0.15
X7 a_420_297_n A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=2.58 as=0.1375 ps=1.275 w=1 l=0.15
X8 a_217_297_n D1 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1725 pd=1.345 as=0.755 ps=3.51 w=1 l=0.15
X9 a_568_47_n A1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.0845 pd=0.91 as=0.19175 ps=1.24 w=0.65 l=0.15
C0 A1 A2 0.08611f
C1 A1 B1 0.07235f
C2 A1 C1 0
C3 A1 D1 0
C4 A1 VGND 0.02467f
C5 A1 VNB 0.07323f
C6 A1 VPB 0.03663f
C7 A1 VPWR 0.02017f
C8 A1 Y 0.00853f
C9 A1 a_420_297_n 0.04328f
C10 A2 B1 0
C11 A2 C1 0
C12 A2 D1 0
C13 A2 VGND 0.09904f
C14 A2 VNB 0.1166f
C15 A2 VPB 0.03414f
C16 A2 VPWR 0.02206f
C17 A2 Y 0.02663f
C18 A2 a_420_297_n 0.05452f
C19 A2 a_568_47_n 0.00754f
C20 B1 C1 0.16712f
C21 B1 VGND 0.01767f
C22 B1 VNB 0.06428f
C23 B1 VPB 0.03504f
C24 B1 VPWR 0.04438f
C25 B1 Y 0.04233f
C26 B1 a_316_297_n 0.00563f
C27 B1 a_420_297_n 0.08368f
C28 C1 D1 0.14605f
C29 C1 VGND 0.01894f
C30 C1 VNB 0.06366f
C31 C1 VPB 0.0325f
C32 C1 VPWR 0.05042f
C33 C1 Y 0.04156f
C34 C1 a_217_297_n 0.0058f
C35 C1 a_316_297_n 0.01545f
C36 C1 a_420_297_n 0
C37 D1 VGND 0.01915f
C38 D1 VNB 0.08896f
C39 D1 VPB 0.03897f
C40 D1 VPWR 0.06584f
C41 D1 Y 0.1622f
C42 D1 a_217_297_n 0.01399f
C43 D1 a_420_297_n 0
C44 VGND VNB 0.46737f
C45 VGND VPB 0.00789f
C46 VGND VPWR 0.07338f
C47 VGND Y 0.27787f
C48 VGND a_217_297_n 0.00156f
C49 VGND a_316_297_n 0.00137f
C50 VGND a_420_297_n 0.00904f
C51 VGND a_568_47_n 0.00426f
C52 VNB VPB 0.78196f
C53 VNB VPWR 0.3587f
C54 VNB Y 0.08992f
C55 VNB a_420_297_n 0.0308f
C56 VPB VPWR 0.08696f
C57 VPB Y 0.01914f
C58 VPB a_420_297_n 0.01385f
C59 VPWR Y 0.078f
C60 VPWR a_217_297_n 0.00755f
C61 VPWR a_316_297_n 0.00676f
C62 VPWR a_420_297_n 0.20305f
C63 VPWR a_568_47_n 0
C64 Y a_217_297_n 0.00261f
C65 Y a_316_297_n 0.00226f
C66 Y a_420_297_n 0.00262f
C67 Y a_568_47_n 0.00111f
C68 a_217_297_n a_420_297_n 0
C69 a_316_297_n a_420_297_n 0
C70 a_420_297_n a_568_47_n 0
.ends
