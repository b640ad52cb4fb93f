# LEF abstract of onarow_tile8t_2x2
# Written by onarow/views/lef.py from the cell's GDS and the ports of its .subckt line; edit the generator, not this file.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onarow_tile8t_2x2
  CLASS BLOCK ;
  FOREIGN onarow_tile8t_2x2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 7.520 BY 5.940 ;
  SYMMETRY X Y ;
  PIN WWL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.440 7.520 0.670 ;
    END
  END WWL0
  PIN RWL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.475 7.520 1.705 ;
    END
  END RWL0
  PIN WWL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.270 7.520 5.500 ;
    END
  END WWL1
  PIN RWL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.235 7.520 4.465 ;
    END
  END RWL1
  PIN WBL0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.590 0.000 1.850 5.940 ;
    END
  END WBL0
  PIN WBLB0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.350 0.000 3.610 5.940 ;
    END
  END WBLB0
  PIN RBL0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.150 0.000 0.410 5.940 ;
    END
  END RBL0
  PIN WBL1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.670 0.000 5.930 5.940 ;
    END
  END WBL1
  PIN WBLB1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.910 0.000 4.170 5.940 ;
    END
  END WBLB1
  PIN RBL1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.110 0.000 7.370 5.940 ;
    END
  END RBL1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.670 7.520 3.270 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 7.520 0.300 ;
        RECT 0.000 5.640 7.520 5.940 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 7.520 5.940 ;
    LAYER met1 ;
      RECT 0.000 0.950 7.110 1.195 ;
      RECT 0.000 1.985 7.520 2.390 ;
      RECT 0.000 3.550 7.520 3.955 ;
      RECT 0.000 4.745 7.110 4.990 ;
      RECT 0.150 0.945 0.410 0.950 ;
      RECT 0.150 1.195 0.410 1.265 ;
      RECT 0.150 4.675 0.410 4.745 ;
      RECT 0.150 4.990 0.410 4.995 ;
      RECT 1.590 0.945 1.850 0.950 ;
      RECT 1.590 1.195 1.850 1.265 ;
      RECT 1.590 4.675 1.850 4.745 ;
      RECT 1.590 4.990 1.850 4.995 ;
      RECT 2.030 0.945 2.290 0.950 ;
      RECT 2.030 1.195 2.290 1.265 ;
      RECT 2.030 2.390 2.290 2.530 ;
      RECT 2.030 3.410 2.290 3.550 ;
      RECT 2.030 4.675 2.290 4.745 ;
      RECT 2.030 4.990 2.290 4.995 ;
      RECT 2.910 0.945 3.170 0.950 ;
      RECT 2.910 1.195 3.170 1.265 ;
      RECT 2.910 2.390 3.170 2.530 ;
      RECT 2.910 3.410 3.170 3.550 ;
      RECT 2.910 4.675 3.170 4.745 ;
      RECT 2.910 4.990 3.170 4.995 ;
      RECT 3.350 0.945 3.610 0.950 ;
      RECT 3.350 1.195 3.610 1.265 ;
      RECT 3.350 4.675 3.610 4.745 ;
      RECT 3.350 4.990 3.610 4.995 ;
      RECT 3.910 0.945 4.170 0.950 ;
      RECT 3.910 1.195 4.170 1.265 ;
      RECT 3.910 4.675 4.170 4.745 ;
      RECT 3.910 4.990 4.170 4.995 ;
      RECT 4.350 0.945 4.610 0.950 ;
      RECT 4.350 1.195 4.610 1.265 ;
      RECT 4.350 2.390 4.610 2.530 ;
      RECT 4.350 3.410 4.610 3.550 ;
      RECT 4.350 4.675 4.610 4.745 ;
      RECT 4.350 4.990 4.610 4.995 ;
      RECT 5.230 0.945 5.490 0.950 ;
      RECT 5.230 1.195 5.490 1.265 ;
      RECT 5.230 2.390 5.490 2.530 ;
      RECT 5.230 3.410 5.490 3.550 ;
      RECT 5.230 4.675 5.490 4.745 ;
      RECT 5.230 4.990 5.490 4.995 ;
      RECT 5.670 0.945 5.930 0.950 ;
      RECT 5.670 1.195 5.930 1.265 ;
      RECT 5.670 4.675 5.930 4.745 ;
      RECT 5.670 4.990 5.930 4.995 ;
      RECT 7.110 0.945 7.370 1.265 ;
      RECT 7.110 4.675 7.370 4.995 ;
      RECT 7.370 0.950 7.520 1.195 ;
      RECT 7.370 4.745 7.520 4.990 ;
    LAYER met2 ;
      RECT 0.690 0.000 1.310 5.940 ;
      RECT 2.030 0.945 3.170 2.530 ;
      RECT 2.030 3.410 3.170 4.995 ;
      RECT 2.130 0.000 3.070 0.945 ;
      RECT 2.130 2.530 3.070 3.410 ;
      RECT 2.130 4.995 3.070 5.940 ;
      RECT 4.350 0.945 5.490 2.530 ;
      RECT 4.350 3.410 5.490 4.995 ;
      RECT 4.450 0.000 5.390 0.945 ;
      RECT 4.450 2.530 5.390 3.410 ;
      RECT 4.450 4.995 5.390 5.940 ;
      RECT 6.210 0.000 6.830 5.940 ;
    LAYER met3 ;
      RECT 0.000 0.000 7.520 5.940 ;
  END
END onarow_tile8t_2x2

END LIBRARY
