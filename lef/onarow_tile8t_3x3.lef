# LEF abstract of onarow_tile8t_3x3
# Written by onarow/views/lef.py from the cell's GDS and the ports of its .subckt line; edit the generator, not this file.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onarow_tile8t_3x3
  CLASS BLOCK ;
  FOREIGN onarow_tile8t_3x3 0 0 ;
  ORIGIN 0 0 ;
  SIZE 11.280 BY 8.910 ;
  SYMMETRY X Y ;
  PIN WWL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.440 11.280 0.670 ;
    END
  END WWL0
  PIN RWL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.475 11.280 1.705 ;
    END
  END RWL0
  PIN WWL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.270 11.280 5.500 ;
    END
  END WWL1
  PIN RWL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.235 11.280 4.465 ;
    END
  END RWL1
  PIN WWL2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.380 11.280 6.610 ;
    END
  END WWL2
  PIN RWL2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 7.415 11.280 7.645 ;
    END
  END RWL2
  PIN WBL0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.590 0.000 1.850 8.910 ;
    END
  END WBL0
  PIN WBLB0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.350 0.000 3.610 8.910 ;
    END
  END WBLB0
  PIN RBL0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.150 0.000 0.410 8.910 ;
    END
  END RBL0
  PIN WBL1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.670 0.000 5.930 8.910 ;
    END
  END WBL1
  PIN WBLB1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.910 0.000 4.170 8.910 ;
    END
  END WBLB1
  PIN RBL1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.110 0.000 7.370 8.910 ;
    END
  END RBL1
  PIN WBL2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.110 0.000 9.370 8.910 ;
    END
  END WBL2
  PIN WBLB2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.870 0.000 11.130 8.910 ;
    END
  END WBLB2
  PIN RBL2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.670 0.000 7.930 8.910 ;
    END
  END RBL2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.670 11.280 3.270 ;
        RECT 0.000 8.610 11.280 8.910 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 11.280 0.300 ;
        RECT 0.000 5.640 11.280 6.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 11.280 8.910 ;
    LAYER met1 ;
      RECT 0.000 0.950 10.870 1.195 ;
      RECT 0.000 1.985 11.280 2.390 ;
      RECT 0.000 3.550 11.280 3.955 ;
      RECT 0.000 4.745 10.870 4.990 ;
      RECT 0.000 6.890 10.870 7.135 ;
      RECT 0.000 7.925 11.280 8.330 ;
      RECT 0.150 0.945 0.410 0.950 ;
      RECT 0.150 1.195 0.410 1.265 ;
      RECT 0.150 4.675 0.410 4.745 ;
      RECT 0.150 4.990 0.410 4.995 ;
      RECT 0.150 6.885 0.410 6.890 ;
      RECT 0.150 7.135 0.410 7.205 ;
      RECT 1.590 0.945 1.850 0.950 ;
      RECT 1.590 1.195 1.850 1.265 ;
      RECT 1.590 4.675 1.850 4.745 ;
      RECT 1.590 4.990 1.850 4.995 ;
      RECT 1.590 6.885 1.850 6.890 ;
      RECT 1.590 7.135 1.850 7.205 ;
      RECT 2.030 0.945 2.290 0.950 ;
      RECT 2.030 1.195 2.290 1.265 ;
      RECT 2.030 2.390 2.290 2.530 ;
      RECT 2.030 3.410 2.290 3.550 ;
      RECT 2.030 4.675 2.290 4.745 ;
      RECT 2.030 4.990 2.290 4.995 ;
      RECT 2.030 6.885 2.290 6.890 ;
      RECT 2.030 7.135 2.290 7.205 ;
      RECT 2.030 8.330 2.290 8.470 ;
      RECT 2.910 0.945 3.170 0.950 ;
      RECT 2.910 1.195 3.170 1.265 ;
      RECT 2.910 2.390 3.170 2.530 ;
      RECT 2.910 3.410 3.170 3.550 ;
      RECT 2.910 4.675 3.170 4.745 ;
      RECT 2.910 4.990 3.170 4.995 ;
      RECT 2.910 6.885 3.170 6.890 ;
      RECT 2.910 7.135 3.170 7.205 ;
      RECT 2.910 8.330 3.170 8.470 ;
      RECT 3.350 0.945 3.610 0.950 ;
      RECT 3.350 1.195 3.610 1.265 ;
      RECT 3.350 4.675 3.610 4.745 ;
      RECT 3.350 4.990 3.610 4.995 ;
      RECT 3.350 6.885 3.610 6.890 ;
      RECT 3.350 7.135 3.610 7.205 ;
      RECT 3.910 0.945 4.170 0.950 ;
      RECT 3.910 1.195 4.170 1.265 ;
      RECT 3.910 4.675 4.170 4.745 ;
      RECT 3.910 4.990 4.170 4.995 ;
      RECT 3.910 6.885 4.170 6.890 ;
      RECT 3.910 7.135 4.170 7.205 ;
      RECT 4.350 0.945 4.610 0.950 ;
      RECT 4.350 1.195 4.610 1.265 ;
      RECT 4.350 2.390 4.610 2.530 ;
      RECT 4.350 3.410 4.610 3.550 ;
      RECT 4.350 4.675 4.610 4.745 ;
      RECT 4.350 4.990 4.610 4.995 ;
      RECT 4.350 6.885 4.610 6.890 ;
      RECT 4.350 7.135 4.610 7.205 ;
      RECT 4.350 8.330 4.610 8.470 ;
      RECT 5.230 0.945 5.490 0.950 ;
      RECT 5.230 1.195 5.490 1.265 ;
      RECT 5.230 2.390 5.490 2.530 ;
      RECT 5.230 3.410 5.490 3.550 ;
      RECT 5.230 4.675 5.490 4.745 ;
      RECT 5.230 4.990 5.490 4.995 ;
      RECT 5.230 6.885 5.490 6.890 ;
      RECT 5.230 7.135 5.490 7.205 ;
      RECT 5.230 8.330 5.490 8.470 ;
      RECT 5.670 0.945 5.930 0.950 ;
      RECT 5.670 1.195 5.930 1.265 ;
      RECT 5.670 4.675 5.930 4.745 ;
      RECT 5.670 4.990 5.930 4.995 ;
      RECT 5.670 6.885 5.930 6.890 ;
      RECT 5.670 7.135 5.930 7.205 ;
      RECT 7.110 0.945 7.370 0.950 ;
      RECT 7.110 1.195 7.370 1.265 ;
      RECT 7.110 4.675 7.370 4.745 ;
      RECT 7.110 4.990 7.370 4.995 ;
      RECT 7.110 6.885 7.370 6.890 ;
      RECT 7.110 7.135 7.370 7.205 ;
      RECT 7.670 0.945 7.930 0.950 ;
      RECT 7.670 1.195 7.930 1.265 ;
      RECT 7.670 4.675 7.930 4.745 ;
      RECT 7.670 4.990 7.930 4.995 ;
      RECT 7.670 6.885 7.930 6.890 ;
      RECT 7.670 7.135 7.930 7.205 ;
      RECT 9.110 0.945 9.370 0.950 ;
      RECT 9.110 1.195 9.370 1.265 ;
      RECT 9.110 4.675 9.370 4.745 ;
      RECT 9.110 4.990 9.370 4.995 ;
      RECT 9.110 6.885 9.370 6.890 ;
      RECT 9.110 7.135 9.370 7.205 ;
      RECT 9.550 0.945 9.810 0.950 ;
      RECT 9.550 1.195 9.810 1.265 ;
      RECT 9.550 2.390 9.810 2.530 ;
      RECT 9.550 3.410 9.810 3.550 ;
      RECT 9.550 4.675 9.810 4.745 ;
      RECT 9.550 4.990 9.810 4.995 ;
      RECT 9.550 6.885 9.810 6.890 ;
      RECT 9.550 7.135 9.810 7.205 ;
      RECT 9.550 8.330 9.810 8.470 ;
      RECT 10.430 0.945 10.690 0.950 ;
      RECT 10.430 1.195 10.690 1.265 ;
      RECT 10.430 2.390 10.690 2.530 ;
      RECT 10.430 3.410 10.690 3.550 ;
      RECT 10.430 4.675 10.690 4.745 ;
      RECT 10.430 4.990 10.690 4.995 ;
      RECT 10.430 6.885 10.690 6.890 ;
      RECT 10.430 7.135 10.690 7.205 ;
      RECT 10.430 8.330 10.690 8.470 ;
      RECT 10.870 0.945 11.130 1.265 ;
      RECT 10.870 4.675 11.130 4.995 ;
      RECT 10.870 6.885 11.130 7.205 ;
      RECT 11.130 0.950 11.280 1.195 ;
      RECT 11.130 4.745 11.280 4.990 ;
      RECT 11.130 6.890 11.280 7.135 ;
    LAYER met2 ;
      RECT 0.690 0.000 1.310 8.910 ;
      RECT 2.030 0.945 3.170 2.530 ;
      RECT 2.030 3.410 3.170 4.995 ;
      RECT 2.030 6.885 3.170 8.470 ;
      RECT 2.130 0.000 3.070 0.945 ;
      RECT 2.130 2.530 3.070 3.410 ;
      RECT 2.130 4.995 3.070 6.885 ;
      RECT 2.130 8.470 3.070 8.910 ;
      RECT 4.350 0.945 5.490 2.530 ;
      RECT 4.350 3.410 5.490 4.995 ;
      RECT 4.350 6.885 5.490 8.470 ;
      RECT 4.450 0.000 5.390 0.945 ;
      RECT 4.450 2.530 5.390 3.410 ;
      RECT 4.450 4.995 5.390 6.885 ;
      RECT 4.450 8.470 5.390 8.910 ;
      RECT 6.210 0.000 6.830 8.910 ;
      RECT 8.210 0.000 8.830 8.910 ;
      RECT 9.550 0.945 10.690 2.530 ;
      RECT 9.550 3.410 10.690 4.995 ;
      RECT 9.550 6.885 10.690 8.470 ;
      RECT 9.650 0.000 10.590 0.945 ;
      RECT 9.650 2.530 10.590 3.410 ;
      RECT 9.650 4.995 10.590 6.885 ;
      RECT 9.650 8.470 10.590 8.910 ;
    LAYER met3 ;
      RECT 0.000 0.000 11.280 8.910 ;
  END
END onarow_tile8t_3x3

END LIBRARY
