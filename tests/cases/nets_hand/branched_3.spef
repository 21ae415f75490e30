*SPEF "IEEE 1481-1998"
*DESIGN "branched_3"
*DATE ""
*VENDOR "Zirc"
*PROGRAM "zirc nets"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET branched_3 55.812

*CONN
*I drv:Y O *D sg13g2_inv_2
*I s1:B I *D sg13g2_nand3_1
*I s2:S I *D sg13g2_mux2_1
*I s3:A1 I *D sg13g2_a21oi_1

*CAP
1 drv:Y 4.651
2 s3:A1 9.302
3 branched_3:1 16.2785
4 branched_3:2 13.953
5 s1:B 6.9765
6 s2:S 4.651

*RES
1 drv:Y s3:A1 51.5
2 s3:A1 branched_3:1 51.5
3 branched_3:1 branched_3:2 77.25
4 branched_3:2 s1:B 77.25
5 branched_3:1 s2:S 51.5
*END
