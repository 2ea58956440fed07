* cinaudit test cell (tests/cases): Z carries only a linear 2 fF capacitor to
* VGND, in place of a three-state buffer; A and TE_B are open.
.subckt cinaudit_test__zcap2 A TE_B VGND VNB VPB VPWR Z
CZ Z VGND 2f
.ends
