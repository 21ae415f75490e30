*SPEF "IEEE 1481-1998"
*DESIGN "line_metal1_50um"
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

*R_NET line_metal1_50um 10.15884

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 0.99693210273 36.288144385 9.16190789727
*LOADS
*RC s1:A 0.0003560304375
*END
