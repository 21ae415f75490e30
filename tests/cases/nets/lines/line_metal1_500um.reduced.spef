*SPEF "IEEE 1481-1998"
*DESIGN "line_metal1_500um"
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

*R_NET line_metal1_500um 41.11164

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 6.83054793323 240.569306179 34.2810920668
*LOADS
*RC s1:A 0.010089410625
*END
