* Buffer from A to X with a second input B whose inverter drives nothing
.subckt dead_end_buffer X A B VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos w=740n l=130n
XP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=130n
XN1 X n1 VSS VSS sg13_lv_nmos w=740n l=130n
XP1 X n1 VDD VDD sg13_lv_pmos w=1.12u l=130n
XN2 n2 B VSS VSS sg13_lv_nmos w=740n l=130n
XP2 n2 B VDD VDD sg13_lv_pmos w=1.12u l=130n
.ends
