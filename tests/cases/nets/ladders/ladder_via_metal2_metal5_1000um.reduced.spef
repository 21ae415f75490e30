*SPEF "IEEE 1481-1998"
*DESIGN "ladder_via_metal2_metal5_1000um"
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

*R_NET ladder_via_metal2_metal5_1000um 100.61282

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 18.8490817866 575.530826065 81.7637382134
*LOADS
*RC s1:A 0.05806773485
*END
