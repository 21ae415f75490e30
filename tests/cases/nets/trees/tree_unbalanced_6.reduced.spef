*SPEF "IEEE 1481-1998"
*DESIGN "tree_unbalanced_6"
*DATE ""
*VENDOR "Zirc"
*PROGRAM "zirc nets"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP INPUT_ONLY"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*R_NET tree_unbalanced_6 154.6033

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 13.1116396098 106.161633237 141.49166039
*LOADS
*RC s1:B 0.0169574680072
*RC s2:A1 0.00972240833685
*RC s3:A0 0.0141277606276
*RC s4:B 0.0155278958491
*RC s5:B1 0.00716126006319
*RC s6:A 0.0198289621365
*END
