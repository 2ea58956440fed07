* cinaudit test cell (tests/cases): pin A with 2 fF to VGND; Y = !A from an
* ideal source whatever B is, while the Liberty function says !(A&B).
.subckt cinaudit_test__lost_hold A B VGND VNB VPB VPWR Y
CA A VGND 2f
BY Y VGND V = V(VPWR,VGND) - V(A,VGND)
.ends
