# LEF abstract of onarow_dummy_edge
# Written by onarow/views/lef.py from the cell's GDS and the ports of its .subckt line; edit the generator, not this file.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onarow_dummy_edge
  CLASS BLOCK ;
  FOREIGN onarow_dummy_edge 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.760 BY 2.970 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.670 3.760 2.970 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 3.760 0.300 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 3.760 2.970 ;
    LAYER met1 ;
      RECT 0.000 0.580 3.760 2.390 ;
    LAYER met2 ;
      RECT 0.000 0.000 3.760 2.970 ;
    LAYER met3 ;
      RECT 0.000 0.000 3.760 2.970 ;
  END
END onarow_dummy_edge

END LIBRARY
