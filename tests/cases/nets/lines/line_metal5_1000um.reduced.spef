*SPEF "IEEE 1481-1998"
*DESIGN "line_metal5_1000um"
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

*R_NET line_metal5_1000um 95.54564

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 16.04727452 266.421924018 79.49836548
*LOADS
*RC s1:A 0.0263333096
*END
