*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM

*D_NET bad 3
*CONN
*I drv:Y O
*I s1:A I
*CAP
1 bad:1 1
2 s1:A 1
3 bad:2 1
*RES
1 drv:Y bad:1 10
2 bad:1 s1:A 10
*END
