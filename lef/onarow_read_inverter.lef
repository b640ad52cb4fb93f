# LEF abstract of onarow_read_inverter
# Written by onarow/views/lef.py from the cell's GDS and the ports of its .subckt line; edit the generator, not this file.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onarow_read_inverter
  CLASS BLOCK ;
  FOREIGN onarow_read_inverter 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.760 BY 2.900 ;
  SYMMETRY X Y ;
  PIN RBL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.150 0.000 0.410 2.900 ;
    END
  END RBL
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.470 0.000 2.730 1.050 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 3.760 0.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.550 3.760 2.900 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 3.760 2.900 ;
    LAYER met1 ;
      RECT 0.000 0.580 3.760 2.270 ;
    LAYER met2 ;
      RECT 0.690 0.000 2.190 1.330 ;
      RECT 0.690 1.330 3.010 2.900 ;
      RECT 3.010 0.000 3.760 2.900 ;
    LAYER met3 ;
      RECT 0.000 0.000 3.760 2.900 ;
  END
END onarow_read_inverter

END LIBRARY
