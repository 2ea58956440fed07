* cinaudit test cell (tests/cases): pin A with 2 fF to VGND and Cc = 1 fF to
* Y; Y is pulled towards !(A&B) by a conductance of 0.1 mS when B = 0 and
* 1.1 mS when B = 1. With B = 0 the held Y moves by R*Cc*dV/dt*(1 - exp(-t/RC))
* during A's ramp, R = 10 kohm and C = Cc plus the load on Y.
.subckt cinaudit_test__held_bump A B VGND VNB VPB VPWR Y
CA A VGND 2f
CC A Y 1f
BN N VGND V = V(VPWR,VGND) - V(A,VGND)*V(B,VGND)/V(VPWR,VGND)
BY Y VGND I = (V(Y,VGND) - V(N,VGND)) * (1e-4 + 1e-3*V(B,VGND)/V(VPWR,VGND))
.ends
