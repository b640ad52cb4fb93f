# LEF abstract of onarow_bitcell8t
# Written by onarow/views/lef.py from the cell's GDS and the ports of its .subckt line; edit the generator, not this file.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onarow_bitcell8t
  CLASS BLOCK ;
  FOREIGN onarow_bitcell8t 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.760 BY 2.970 ;
  SYMMETRY X Y ;
  PIN WWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.440 3.760 0.670 ;
    END
  END WWL
  PIN RWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.475 3.760 1.705 ;
    END
  END RWL
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.590 0.000 1.850 2.970 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.350 0.000 3.610 2.970 ;
    END
  END WBLB
  PIN RBL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.150 0.000 0.410 2.970 ;
    END
  END RBL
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
      RECT 0.000 0.950 3.350 1.195 ;
      RECT 0.000 1.985 3.760 2.390 ;
      RECT 0.150 0.945 0.410 0.950 ;
      RECT 0.150 1.195 0.410 1.265 ;
      RECT 1.590 0.945 1.850 0.950 ;
      RECT 1.590 1.195 1.850 1.265 ;
      RECT 2.030 0.945 2.290 0.950 ;
      RECT 2.030 1.195 2.290 1.265 ;
      RECT 2.030 2.390 2.290 2.530 ;
      RECT 2.910 0.945 3.170 0.950 ;
      RECT 2.910 1.195 3.170 1.265 ;
      RECT 2.910 2.390 3.170 2.530 ;
      RECT 3.350 0.945 3.610 1.265 ;
      RECT 3.610 0.950 3.760 1.195 ;
    LAYER met2 ;
      RECT 0.690 0.000 1.310 2.970 ;
      RECT 2.030 0.945 3.170 2.530 ;
      RECT 2.130 0.000 3.070 0.945 ;
      RECT 2.130 2.530 3.070 2.970 ;
    LAYER met3 ;
      RECT 0.000 0.000 3.760 2.970 ;
  END
END onarow_bitcell8t

END LIBRARY
