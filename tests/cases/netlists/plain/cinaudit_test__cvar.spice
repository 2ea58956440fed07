* cinaudit test cell (tests/cases): pin A carries only a capacitor to VGND
* whose value grows with the voltage, C(V) = 2 fF (1 + V / 1.8 V), given by
* its charge; Y = !(A&B) from an ideal behavioural source that draws no
* current from A or B.
.subckt cinaudit_test__cvar A B VGND VNB VPB VPWR Y
CA A VGND Q = '2f * (V(A,VGND) + V(A,VGND) * V(A,VGND) / 3.6)'
BY Y VGND V = V(VPWR,VGND) - V(A,VGND)*V(B,VGND)/V(VPWR,VGND)
.ends
