# LEF abstract of onarow_array8t_8x8
# Written by onarow/views/lef.py from the cell's GDS and the ports of its .subckt line; edit the generator, not this file.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onarow_array8t_8x8
  CLASS BLOCK ;
  FOREIGN onarow_array8t_8x8 0 0 ;
  ORIGIN 0 0 ;
  SIZE 56.200 BY 43.790 ;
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
        RECT 21.010 0.000 21.270 4.680 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 26.970 0.000 27.230 4.680 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.530 0.000 28.790 4.680 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 34.490 0.000 34.750 4.680 ;
    END
  END D3
  PIN D4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 36.050 0.000 36.310 4.680 ;
    END
  END D4
  PIN D5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 42.010 0.000 42.270 4.680 ;
    END
  END D5
  PIN D6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 43.570 0.000 43.830 4.680 ;
    END
  END D6
  PIN D7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 49.530 0.000 49.790 4.680 ;
    END
  END D7
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 22.830 0.000 23.090 9.620 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 25.150 0.000 25.410 9.620 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 30.350 0.000 30.610 9.620 ;
    END
  END Q2
  PIN Q3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 32.670 0.000 32.930 9.620 ;
    END
  END Q3
  PIN Q4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 37.870 0.000 38.130 9.620 ;
    END
  END Q4
  PIN Q5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 40.190 0.000 40.450 9.620 ;
    END
  END Q5
  PIN Q6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 45.390 0.000 45.650 9.620 ;
    END
  END Q6
  PIN Q7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 47.710 0.000 47.970 9.620 ;
    END
  END Q7
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.890 0.000 10.150 4.665 ;
    END
  END PRE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 1.000 0.310 1.800 43.790 ;
        RECT 51.920 0.310 52.720 43.790 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 3.400 0.310 4.200 43.790 ;
        RECT 54.630 0.310 55.430 43.790 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 56.200 43.790 ;
    LAYER met1 ;
      RECT 0.000 0.000 56.200 43.790 ;
    LAYER met2 ;
      RECT 0.000 0.000 9.610 4.945 ;
      RECT 0.000 4.945 20.730 4.960 ;
      RECT 0.000 4.960 21.550 9.900 ;
      RECT 0.000 9.900 48.250 16.905 ;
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
      RECT 0.000 38.655 56.200 43.790 ;
      RECT 1.970 16.905 48.250 17.410 ;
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
      RECT 1.970 38.150 56.200 38.655 ;
      RECT 4.730 17.410 56.200 38.150 ;
      RECT 10.430 0.000 20.730 4.945 ;
      RECT 21.550 0.000 22.550 9.900 ;
      RECT 23.370 0.000 24.870 9.900 ;
      RECT 25.690 0.000 26.690 4.960 ;
      RECT 25.690 4.960 29.070 9.900 ;
      RECT 27.510 0.000 28.250 4.960 ;
      RECT 29.070 0.000 30.070 9.900 ;
      RECT 30.890 0.000 32.390 9.900 ;
      RECT 33.210 0.000 34.210 4.960 ;
      RECT 33.210 4.960 36.590 9.900 ;
      RECT 35.030 0.000 35.770 4.960 ;
      RECT 36.590 0.000 37.590 9.900 ;
      RECT 38.410 0.000 39.910 9.900 ;
      RECT 40.730 0.000 41.730 4.960 ;
      RECT 40.730 4.960 44.110 9.900 ;
      RECT 42.550 0.000 43.290 4.960 ;
      RECT 44.110 0.000 45.110 9.900 ;
      RECT 45.930 0.000 47.430 9.900 ;
      RECT 48.250 0.000 49.250 4.960 ;
      RECT 48.250 4.960 56.200 17.410 ;
      RECT 50.070 0.000 56.200 4.960 ;
    LAYER met3 ;
      RECT 0.000 0.000 0.600 43.790 ;
      RECT 2.200 0.000 3.000 43.790 ;
      RECT 4.600 0.000 51.520 43.790 ;
      RECT 53.120 0.000 54.230 43.790 ;
      RECT 55.830 0.000 56.200 43.790 ;
  END
END onarow_array8t_8x8

END LIBRARY
