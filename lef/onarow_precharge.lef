# LEF abstract of onarow_precharge
# Written by onarow/views/lef.py from the cell's GDS and the ports of its .subckt line; edit the generator, not this file.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onarow_precharge
  CLASS BLOCK ;
  FOREIGN onarow_precharge 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.760 BY 2.200 ;
  SYMMETRY X Y ;
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.100 3.760 0.330 ;
    END
  END PRE_N
  PIN Q
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.470 0.000 2.730 2.200 ;
    END
  END Q
  PIN RBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.150 1.220 0.410 2.200 ;
    END
  END RBL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.900 3.760 2.200 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 3.760 2.200 ;
    LAYER met1 ;
      RECT 0.000 0.610 3.760 1.620 ;
      RECT 2.470 0.475 2.730 0.610 ;
    LAYER met2 ;
      RECT 0.000 0.000 2.190 0.940 ;
      RECT 0.690 0.940 2.190 2.200 ;
      RECT 3.010 0.000 3.760 2.200 ;
    LAYER met3 ;
      RECT 0.000 0.000 3.760 2.200 ;
  END
END onarow_precharge

END LIBRARY
