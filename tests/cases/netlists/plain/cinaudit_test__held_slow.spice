* cinaudit test cell (tests/cases): as cinaudit_test__held_bump, but Y is
* pulled by 1 uS when B = 0 (a 1 Mohm hold), so the held Y recovers with a
* time constant of about 6 ns, longer than an edge's settling.
.subckt cinaudit_test__held_slow A B VGND VNB VPB VPWR Y
CA A VGND 2f
CC A Y 1f
BN N VGND V = V(VPWR,VGND) - V(A,VGND)*V(B,VGND)/V(VPWR,VGND)
BY Y VGND I = (V(Y,VGND) - V(N,VGND)) * (1e-6 + 1.1e-3*V(B,VGND)/V(VPWR,VGND))
.ends
