*SPEF "IEEE 1481-1998"
*DESIGN "ladder_via_metal1_metal5_2000um"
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

*R_NET ladder_via_metal1_metal5_2000um 167.29982

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 28.8305140262 1495.59118734 138.469305974
*LOADS
*RC s1:A 0.25753230195
*END
