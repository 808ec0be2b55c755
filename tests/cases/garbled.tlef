# A technology LEF whose met4 current density is no number
VERSION 5.7 ;

LAYER met3
  TYPE ROUTING ;
  THICKNESS 0.8 ;
  RESISTANCE RPERSQ 0.047 ;
  DCCURRENTDENSITY AVERAGE 6.8 ; # mA/um
END met3

LAYER met4
  TYPE ROUTING ;
  THICKNESS 0.8 ;
  RESISTANCE RPERSQ 0.047 ;
  DCCURRENTDENSITY AVERAGE 6,8 ; # mA/um
END met4
