* cinaudit test cell (tests/cases): pin A carries only a linear 2 fF capacitor
* to VGND; Y = !(A&B) from an ideal behavioural source that draws no current
* from A or B.
.subckt cinaudit_test__cap2 A B VGND VNB VPB VPWR Y
CA A VGND 2f
BY Y VGND V = V(VPWR,VGND) - V(A,VGND)*V(B,VGND)/V(VPWR,VGND)
.ends
