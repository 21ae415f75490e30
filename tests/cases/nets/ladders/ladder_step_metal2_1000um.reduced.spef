*SPEF "IEEE 1481-1998"
*DESIGN "ladder_step_metal2_1000um"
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

*R_NET ladder_step_metal2_1000um 100.27444

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 13.8762264652 222.550908934 86.3982135348
*LOADS
*RC s1:A1 0.0222958744
*END
