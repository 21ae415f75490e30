*SPEF "IEEE 1481-1998"
*DESIGN "tree_unbalanced_5"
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

*R_NET tree_unbalanced_5 149.677460456

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 12.5116519879 116.166343393 137.165808468
*LOADS
*RC s1:A 0.019771331951
*RC s2:A2 0.0168068137814
*RC s3:B 0.0100759318255
*RC s4:A 0.0183984361368
*RC s5:B1 0.0109980753807
*END
