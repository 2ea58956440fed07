* supply test cell (tests/cases/supplies): pin A with 2 fF to VSS; Y = !A from
* an ideal source between VDD and VSS
.subckt supplies_test__nouse A VDD VSS Y
CG A VSS 2f
BY Y VSS V = V(VDD,VSS) - V(A,VSS)
.ends
