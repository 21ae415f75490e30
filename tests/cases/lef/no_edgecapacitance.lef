VERSION 5.7 ;

LAYER Metal1
  TYPE ROUTING ;
  WIDTH 0.16 ;
  RESISTANCE RPERSQ 0.135 ;
  CAPACITANCE CPERSQDIST 3.49E-05 ;
END Metal1

END LIBRARY
