* supply test cell (tests/cases/supplies): as supplies_test__inv, with the
* ground port named VGND where the LEF names VSS
.subckt supplies_test__noport A VDD VGND Y
CG A VGND 2f
BY Y VGND V = V(VDD,VGND) - V(A,VGND)
.ends
