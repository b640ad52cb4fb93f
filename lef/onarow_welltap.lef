# LEF abstract of onarow_welltap
# Written by onarow/views/lef.py from the cell's GDS and the ports of its .subckt line; edit the generator, not this file.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onarow_welltap
  CLASS BLOCK ;
  FOREIGN onarow_welltap 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.920 BY 2.720 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.920 2.960 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.920 2.805 ;
    LAYER met1 ;
      RECT 0.000 0.520 0.920 2.200 ;
    LAYER met2 ;
      RECT 0.000 0.000 0.920 2.720 ;
    LAYER met3 ;
      RECT 0.000 0.000 0.920 2.720 ;
  END
END onarow_welltap

END LIBRARY
