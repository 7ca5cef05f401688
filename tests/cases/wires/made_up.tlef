# Made-up technology LEF of the wire tests, in the layout of the kit's own
VERSION 5.7 ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

PROPERTYDEFINITIONS
  LAYER LEF58_TYPE STRING ;
END PROPERTYDEFINITIONS

LAYER nwell
  TYPE MASTERSLICE ;
  PROPERTY LEF58_TYPE "TYPE NWELL ;" ;
END nwell

LAYER licon
  TYPE CUT ;
END licon

LAYER li1
  TYPE ROUTING ;
  WIDTH 0.17 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.17 ;
END li1

LAYER mcon
  TYPE CUT ;
  WIDTH 0.17 ;
  DCCURRENTDENSITY AVERAGE 0.25 ; # mA per cut
END mcon

LAYER met1
  TYPE ROUTING ;
  WIDTH 0.15 ;                  # least width
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.14
     WIDTH 3 0.28 ;
  DCCURRENTDENSITY AVERAGE 1.5 ; # mA/um
  ACCURRENTDENSITY RMS 4 ;
END met1

LAYER via
  TYPE CUT ;
  WIDTH 0.15 ;
  DCCURRENTDENSITY AVERAGE 0.2 ;
END via

LAYER met2
  TYPE ROUTING ;
  WIDTH 0.16 ;
  DCCURRENTDENSITY AVERAGE 1.6 ;
END met2

LAYER via2
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END via2

LAYER met3
  TYPE ROUTING ;
  WIDTH 0.3 ;
  DCCURRENTDENSITY AVERAGE 5 ;
END met3

LAYER via3
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.45 ;
END via3

LAYER met4
  TYPE ROUTING ;
  WIDTH 0.35 ;
  DCCURRENTDENSITY AVERAGE 5.5 ;
END met4

LAYER via4
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 2 ;
END via4

LAYER met5
  TYPE ROUTING ;
  WIDTH 1.5 ;
  DCCURRENTDENSITY AVERAGE 9 ;
END met5

VIA L1M1_PR DEFAULT
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER li1 ;
    RECT -0.085 -0.085 0.085 0.085 ;
END L1M1_PR

END LIBRARY
