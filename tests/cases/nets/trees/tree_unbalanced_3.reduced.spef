*SPEF "IEEE 1481-1998"
*DESIGN "tree_unbalanced_3"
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

*R_NET tree_unbalanced_3 80.746108

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 9.61003293676 255.442672493 71.1360750632
*LOADS
*RC s1:A0 0.0218372238394
*RC s2:A1 0.0138841331074
*RC s3:A1 0.0227223229995
*END
