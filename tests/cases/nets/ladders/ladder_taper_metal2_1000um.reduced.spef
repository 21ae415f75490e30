*SPEF "IEEE 1481-1998"
*DESIGN "ladder_taper_metal2_1000um"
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

*R_NET ladder_taper_metal2_1000um 103.90301

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 25.0360262832 77.2616438954 78.8669837168
*LOADS
*RC s1:C 0.00852172623517
*END
