*SPEF "IEEE 1481-1998"
*DESIGN "tree_unbalanced_4"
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

*R_NET tree_unbalanced_4 122.669084

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 13.5824182776 223.651403814 109.086665722
*LOADS
*RC s1:A2 0.0266189155334
*RC s2:A1 0.0272503491261
*RC s3:C 0.0266835989813
*RC s4:A 0.0267672187856
*END
