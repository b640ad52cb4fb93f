# LEF abstract of onarow_array8t_8x8
# Written by onarow/views/lef.py from the cell's GDS and the ports of its .subckt line; edit the generator, not this file.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onarow_array8t_8x8
  CLASS BLOCK ;
  FOREIGN onarow_array8t_8x8 0 0 ;
  ORIGIN 0 0 ;
  SIZE 48.840 BY 43.790 ;
  SYMMETRY X Y ;
  PIN WE0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 17.215 1.430 17.475 ;
        RECT 1.430 17.185 1.690 17.505 ;
    END
  END WE0
  PIN WE1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 20.265 1.430 20.525 ;
        RECT 1.430 20.235 1.690 20.555 ;
    END
  END WE1
  PIN WE2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 23.155 1.430 23.415 ;
        RECT 1.430 23.125 1.690 23.445 ;
    END
  END WE2
  PIN WE3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 26.205 1.430 26.465 ;
        RECT 1.430 26.175 1.690 26.495 ;
    END
  END WE3
  PIN WE4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 29.095 1.430 29.355 ;
        RECT 1.430 29.065 1.690 29.385 ;
    END
  END WE4
  PIN WE5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 32.145 1.430 32.405 ;
        RECT 1.430 32.115 1.690 32.435 ;
    END
  END WE5
  PIN WE6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 35.035 1.430 35.295 ;
        RECT 1.430 35.005 1.690 35.325 ;
    END
  END WE6
  PIN WE7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 38.085 1.430 38.345 ;
        RECT 1.430 38.055 1.690 38.375 ;
    END
  END WE7
  PIN RE0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 17.720 4.190 17.980 ;
        RECT 4.190 17.690 4.450 18.010 ;
    END
  END RE0
  PIN RE1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 19.760 4.190 20.020 ;
        RECT 4.190 19.730 4.450 20.050 ;
    END
  END RE1
  PIN RE2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 23.660 4.190 23.920 ;
        RECT 4.190 23.630 4.450 23.950 ;
    END
  END RE2
  PIN RE3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 25.700 4.190 25.960 ;
        RECT 4.190 25.670 4.450 25.990 ;
    END
  END RE3
  PIN RE4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 29.600 4.190 29.860 ;
        RECT 4.190 29.570 4.450 29.890 ;
    END
  END RE4
  PIN RE5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 31.640 4.190 31.900 ;
        RECT 4.190 31.610 4.450 31.930 ;
    END
  END RE5
  PIN RE6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 35.540 4.190 35.800 ;
        RECT 4.190 35.510 4.450 35.830 ;
    END
  END RE6
  PIN RE7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 37.580 4.190 37.840 ;
        RECT 4.190 37.550 4.450 37.870 ;
    END
  END RE7
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 13.650 0.000 13.910 4.680 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 19.610 0.000 19.870 4.680 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.170 0.000 21.430 4.680 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.130 0.000 27.390 4.680 ;
    END
  END D3
  PIN D4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.690 0.000 28.950 4.680 ;
    END
  END D4
  PIN D5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 34.650 0.000 34.910 4.680 ;
    END
  END D5
  PIN D6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 36.210 0.000 36.470 4.680 ;
    END
  END D6
  PIN D7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 42.170 0.000 42.430 4.680 ;
    END
  END D7
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.470 0.000 15.730 9.620 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 17.790 0.000 18.050 9.620 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 22.990 0.000 23.250 9.620 ;
    END
  END Q2
  PIN Q3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 25.310 0.000 25.570 9.620 ;
    END
  END Q3
  PIN Q4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 30.510 0.000 30.770 9.620 ;
    END
  END Q4
  PIN Q5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 32.830 0.000 33.090 9.620 ;
    END
  END Q5
  PIN Q6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 38.030 0.000 38.290 9.620 ;
    END
  END Q6
  PIN Q7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 40.350 0.000 40.610 9.620 ;
    END
  END Q7
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.890 0.000 10.150 4.680 ;
    END
  END PRE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 1.000 0.310 1.800 43.790 ;
        RECT 44.560 0.310 45.360 43.790 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 3.400 0.310 4.200 43.790 ;
        RECT 47.270 0.310 48.070 43.790 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 48.840 43.790 ;
    LAYER met1 ;
      RECT 0.000 0.000 48.840 43.790 ;
    LAYER met2 ;
      RECT 0.000 0.000 9.610 4.960 ;
      RECT 0.000 4.960 14.190 9.900 ;
      RECT 0.000 9.900 40.890 16.905 ;
      RECT 0.000 16.905 1.150 16.935 ;
      RECT 0.000 18.260 3.910 18.290 ;
      RECT 0.000 18.290 4.730 19.450 ;
      RECT 0.000 19.450 3.910 19.480 ;
      RECT 0.000 20.805 1.150 20.835 ;
      RECT 0.000 20.835 1.970 22.845 ;
      RECT 0.000 22.845 1.150 22.875 ;
      RECT 0.000 24.200 3.910 24.230 ;
      RECT 0.000 24.230 4.730 25.390 ;
      RECT 0.000 25.390 3.910 25.420 ;
      RECT 0.000 26.745 1.150 26.775 ;
      RECT 0.000 26.775 1.970 28.785 ;
      RECT 0.000 28.785 1.150 28.815 ;
      RECT 0.000 30.140 3.910 30.170 ;
      RECT 0.000 30.170 4.730 31.330 ;
      RECT 0.000 31.330 3.910 31.360 ;
      RECT 0.000 32.685 1.150 32.715 ;
      RECT 0.000 32.715 1.970 34.725 ;
      RECT 0.000 34.725 1.150 34.755 ;
      RECT 0.000 36.080 3.910 36.110 ;
      RECT 0.000 36.110 4.730 37.270 ;
      RECT 0.000 37.270 3.910 37.300 ;
      RECT 0.000 38.625 1.150 38.655 ;
      RECT 0.000 38.655 48.840 43.790 ;
      RECT 1.970 16.905 40.890 17.410 ;
      RECT 1.970 17.410 3.910 17.440 ;
      RECT 1.970 20.300 3.910 20.330 ;
      RECT 1.970 20.330 4.730 23.350 ;
      RECT 1.970 23.350 3.910 23.380 ;
      RECT 1.970 26.240 3.910 26.270 ;
      RECT 1.970 26.270 4.730 29.290 ;
      RECT 1.970 29.290 3.910 29.320 ;
      RECT 1.970 32.180 3.910 32.210 ;
      RECT 1.970 32.210 4.730 35.230 ;
      RECT 1.970 35.230 3.910 35.260 ;
      RECT 1.970 38.120 3.910 38.150 ;
      RECT 1.970 38.150 48.840 38.655 ;
      RECT 4.730 17.410 48.840 38.150 ;
      RECT 10.430 0.000 13.370 4.960 ;
      RECT 14.190 0.000 15.190 9.900 ;
      RECT 16.010 0.000 17.510 9.900 ;
      RECT 18.330 0.000 19.330 4.960 ;
      RECT 18.330 4.960 21.710 9.900 ;
      RECT 20.150 0.000 20.890 4.960 ;
      RECT 21.710 0.000 22.710 9.900 ;
      RECT 23.530 0.000 25.030 9.900 ;
      RECT 25.850 0.000 26.850 4.960 ;
      RECT 25.850 4.960 29.230 9.900 ;
      RECT 27.670 0.000 28.410 4.960 ;
      RECT 29.230 0.000 30.230 9.900 ;
      RECT 31.050 0.000 32.550 9.900 ;
      RECT 33.370 0.000 34.370 4.960 ;
      RECT 33.370 4.960 36.750 9.900 ;
      RECT 35.190 0.000 35.930 4.960 ;
      RECT 36.750 0.000 37.750 9.900 ;
      RECT 38.570 0.000 40.070 9.900 ;
      RECT 40.890 0.000 41.890 4.960 ;
      RECT 40.890 4.960 48.840 17.410 ;
      RECT 42.710 0.000 48.840 4.960 ;
    LAYER met3 ;
      RECT 0.000 0.000 0.600 43.790 ;
      RECT 2.200 0.000 3.000 43.790 ;
      RECT 4.600 0.000 44.160 43.790 ;
      RECT 45.760 0.000 46.870 43.790 ;
      RECT 48.470 0.000 48.840 43.790 ;
  END
END onarow_array8t_8x8

END LIBRARY
