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

*R_NET tree_unbalanced_5 149.67746

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 12.511651907 116.166343069 137.165808093
*LOADS
*RC s1:A 0.0197713318185
*RC s2:A2 0.0168068137315
*RC s3:B 0.0100759317966
*RC s4:A 0.0183984360635
*RC s5:B1 0.0109980753518
*END
