*SPEF "IEEE 1481-1998"
*DESIGN "tree_unbalanced_8"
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

*R_NET tree_unbalanced_8 170.272778

*DRIVER drv:Y
*CELL sg13g2_inv_2
*C2_R1_C1 21.1487831163 94.6540922661 149.123994884
*LOADS
*RC s1:A1 0.0176418887587
*RC s2:A1 0.0123355019398
*RC s3:A 0.0153557455786
*RC s4:S 0.00398081718613
*RC s5:A2 0.0188136231215
*RC s6:B1 0.0167120842474
*RC s7:B 0.0130967292799
*RC s8:A1 0.01259952207
*END
