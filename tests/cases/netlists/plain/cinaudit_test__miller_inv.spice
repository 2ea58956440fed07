* cinaudit test cell (tests/cases): pin A with Cg = 2 fF to VGND and Cc = 1 fF
* to Y; Y an ideal source, Y = VDD - V(A) when B = VDD (gain -1) and VDD when
* B = 0, so Y = !(A&B).
.subckt cinaudit_test__miller_inv A B VGND VNB VPB VPWR Y
CG A VGND 2f
CC A Y 1f
BY Y VGND V = V(VPWR,VGND) - V(A,VGND)*V(B,VGND)/V(VPWR,VGND)
.ends
