# LEF abstract of onarow_array8t_16x16
# Written by onarow/views/lef.py from the cell's GDS and the ports of its .subckt line; edit the generator, not this file.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onarow_array8t_16x16
  CLASS BLOCK ;
  FOREIGN onarow_array8t_16x16 0 0 ;
  ORIGIN 0 0 ;
  SIZE 86.280 BY 67.550 ;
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
  PIN WE8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 40.975 1.430 41.235 ;
        RECT 1.430 40.945 1.690 41.265 ;
    END
  END WE8
  PIN WE9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 44.025 1.430 44.285 ;
        RECT 1.430 43.995 1.690 44.315 ;
    END
  END WE9
  PIN WE10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 46.915 1.430 47.175 ;
        RECT 1.430 46.885 1.690 47.205 ;
    END
  END WE10
  PIN WE11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 49.965 1.430 50.225 ;
        RECT 1.430 49.935 1.690 50.255 ;
    END
  END WE11
  PIN WE12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 52.855 1.430 53.115 ;
        RECT 1.430 52.825 1.690 53.145 ;
    END
  END WE12
  PIN WE13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 55.905 1.430 56.165 ;
        RECT 1.430 55.875 1.690 56.195 ;
    END
  END WE13
  PIN WE14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 58.795 1.430 59.055 ;
        RECT 1.430 58.765 1.690 59.085 ;
    END
  END WE14
  PIN WE15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 61.845 1.430 62.105 ;
        RECT 1.430 61.815 1.690 62.135 ;
    END
  END WE15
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
  PIN RE8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 41.480 4.190 41.740 ;
        RECT 4.190 41.450 4.450 41.770 ;
    END
  END RE8
  PIN RE9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 43.520 4.190 43.780 ;
        RECT 4.190 43.490 4.450 43.810 ;
    END
  END RE9
  PIN RE10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 47.420 4.190 47.680 ;
        RECT 4.190 47.390 4.450 47.710 ;
    END
  END RE10
  PIN RE11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 49.460 4.190 49.720 ;
        RECT 4.190 49.430 4.450 49.750 ;
    END
  END RE11
  PIN RE12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 53.360 4.190 53.620 ;
        RECT 4.190 53.330 4.450 53.650 ;
    END
  END RE12
  PIN RE13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 55.400 4.190 55.660 ;
        RECT 4.190 55.370 4.450 55.690 ;
    END
  END RE13
  PIN RE14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 59.300 4.190 59.560 ;
        RECT 4.190 59.270 4.450 59.590 ;
    END
  END RE14
  PIN RE15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 61.340 4.190 61.600 ;
        RECT 4.190 61.310 4.450 61.630 ;
    END
  END RE15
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
  PIN D8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 51.090 0.000 51.350 4.680 ;
    END
  END D8
  PIN D9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 57.050 0.000 57.310 4.680 ;
    END
  END D9
  PIN D10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 58.610 0.000 58.870 4.680 ;
    END
  END D10
  PIN D11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 64.570 0.000 64.830 4.680 ;
    END
  END D11
  PIN D12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 66.130 0.000 66.390 4.680 ;
    END
  END D12
  PIN D13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 72.090 0.000 72.350 4.680 ;
    END
  END D13
  PIN D14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 73.650 0.000 73.910 4.680 ;
    END
  END D14
  PIN D15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 79.610 0.000 79.870 4.680 ;
    END
  END D15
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
  PIN Q8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 52.910 0.000 53.170 9.620 ;
    END
  END Q8
  PIN Q9
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 55.230 0.000 55.490 9.620 ;
    END
  END Q9
  PIN Q10
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 60.430 0.000 60.690 9.620 ;
    END
  END Q10
  PIN Q11
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.750 0.000 63.010 9.620 ;
    END
  END Q11
  PIN Q12
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 67.950 0.000 68.210 9.620 ;
    END
  END Q12
  PIN Q13
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 70.270 0.000 70.530 9.620 ;
    END
  END Q13
  PIN Q14
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 75.470 0.000 75.730 9.620 ;
    END
  END Q14
  PIN Q15
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 77.790 0.000 78.050 9.620 ;
    END
  END Q15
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
        RECT 1.000 0.310 1.800 67.550 ;
        RECT 82.000 0.310 82.800 67.550 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 3.400 0.310 4.200 67.550 ;
        RECT 84.710 0.310 85.510 67.550 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 86.280 67.550 ;
    LAYER met1 ;
      RECT 0.000 0.000 86.280 67.550 ;
    LAYER met2 ;
      RECT 0.000 0.000 9.610 4.945 ;
      RECT 0.000 4.945 20.730 4.960 ;
      RECT 0.000 4.960 21.550 9.900 ;
      RECT 0.000 9.900 78.330 16.905 ;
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
      RECT 0.000 38.655 1.970 40.665 ;
      RECT 0.000 40.665 1.150 40.695 ;
      RECT 0.000 42.020 3.910 42.050 ;
      RECT 0.000 42.050 4.730 43.210 ;
      RECT 0.000 43.210 3.910 43.240 ;
      RECT 0.000 44.565 1.150 44.595 ;
      RECT 0.000 44.595 1.970 46.605 ;
      RECT 0.000 46.605 1.150 46.635 ;
      RECT 0.000 47.960 3.910 47.990 ;
      RECT 0.000 47.990 4.730 49.150 ;
      RECT 0.000 49.150 3.910 49.180 ;
      RECT 0.000 50.505 1.150 50.535 ;
      RECT 0.000 50.535 1.970 52.545 ;
      RECT 0.000 52.545 1.150 52.575 ;
      RECT 0.000 53.900 3.910 53.930 ;
      RECT 0.000 53.930 4.730 55.090 ;
      RECT 0.000 55.090 3.910 55.120 ;
      RECT 0.000 56.445 1.150 56.475 ;
      RECT 0.000 56.475 1.970 58.485 ;
      RECT 0.000 58.485 1.150 58.515 ;
      RECT 0.000 59.840 3.910 59.870 ;
      RECT 0.000 59.870 4.730 61.030 ;
      RECT 0.000 61.030 3.910 61.060 ;
      RECT 0.000 62.385 1.150 62.415 ;
      RECT 0.000 62.415 86.280 67.550 ;
      RECT 1.970 16.905 78.330 17.410 ;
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
      RECT 1.970 38.150 4.730 41.170 ;
      RECT 1.970 41.170 3.910 41.200 ;
      RECT 1.970 44.060 3.910 44.090 ;
      RECT 1.970 44.090 4.730 47.110 ;
      RECT 1.970 47.110 3.910 47.140 ;
      RECT 1.970 50.000 3.910 50.030 ;
      RECT 1.970 50.030 4.730 53.050 ;
      RECT 1.970 53.050 3.910 53.080 ;
      RECT 1.970 55.940 3.910 55.970 ;
      RECT 1.970 55.970 4.730 58.990 ;
      RECT 1.970 58.990 3.910 59.020 ;
      RECT 1.970 61.880 3.910 61.910 ;
      RECT 1.970 61.910 86.280 62.415 ;
      RECT 4.730 17.410 86.280 61.910 ;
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
      RECT 48.250 4.960 51.630 9.900 ;
      RECT 50.070 0.000 50.810 4.960 ;
      RECT 51.630 0.000 52.630 9.900 ;
      RECT 53.450 0.000 54.950 9.900 ;
      RECT 55.770 0.000 56.770 4.960 ;
      RECT 55.770 4.960 59.150 9.900 ;
      RECT 57.590 0.000 58.330 4.960 ;
      RECT 59.150 0.000 60.150 9.900 ;
      RECT 60.970 0.000 62.470 9.900 ;
      RECT 63.290 0.000 64.290 4.960 ;
      RECT 63.290 4.960 66.670 9.900 ;
      RECT 65.110 0.000 65.850 4.960 ;
      RECT 66.670 0.000 67.670 9.900 ;
      RECT 68.490 0.000 69.990 9.900 ;
      RECT 70.810 0.000 71.810 4.960 ;
      RECT 70.810 4.960 74.190 9.900 ;
      RECT 72.630 0.000 73.370 4.960 ;
      RECT 74.190 0.000 75.190 9.900 ;
      RECT 76.010 0.000 77.510 9.900 ;
      RECT 78.330 0.000 79.330 4.960 ;
      RECT 78.330 4.960 86.280 17.410 ;
      RECT 80.150 0.000 86.280 4.960 ;
    LAYER met3 ;
      RECT 0.000 0.000 0.600 67.550 ;
      RECT 2.200 0.000 3.000 67.550 ;
      RECT 4.600 0.000 81.600 67.550 ;
      RECT 83.200 0.000 84.310 67.550 ;
      RECT 85.910 0.000 86.280 67.550 ;
  END
END onarow_array8t_16x16

END LIBRARY
