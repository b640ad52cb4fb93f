# LEF abstract of onarow_core8t_9x15
# Written by onarow/views/lef.py from the cell's GDS and the ports of its .subckt line; edit the generator, not this file.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onarow_core8t_9x15
  CLASS BLOCK ;
  FOREIGN onarow_core8t_9x15 0 0 ;
  ORIGIN 0 0 ;
  SIZE 66.540 BY 35.290 ;
  SYMMETRY X Y ;
  PIN WWL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.855 1.050 5.115 ;
        RECT 1.050 4.825 1.310 5.145 ;
    END
  END WWL0
  PIN RWL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.890 1.050 6.150 ;
        RECT 1.050 5.860 1.310 6.180 ;
    END
  END RWL0
  PIN WWL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 9.685 1.050 9.945 ;
        RECT 1.050 9.655 1.310 9.975 ;
    END
  END WWL1
  PIN RWL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 8.650 1.050 8.910 ;
        RECT 1.050 8.620 1.310 8.940 ;
    END
  END RWL1
  PIN WWL2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 10.795 1.050 11.055 ;
        RECT 1.050 10.765 1.310 11.085 ;
    END
  END WWL2
  PIN RWL2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 11.830 1.050 12.090 ;
        RECT 1.050 11.800 1.310 12.120 ;
    END
  END RWL2
  PIN WWL3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 15.625 1.050 15.885 ;
        RECT 1.050 15.595 1.310 15.915 ;
    END
  END WWL3
  PIN RWL3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 14.590 1.050 14.850 ;
        RECT 1.050 14.560 1.310 14.880 ;
    END
  END RWL3
  PIN WWL4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 16.735 1.050 16.995 ;
        RECT 1.050 16.705 1.310 17.025 ;
    END
  END WWL4
  PIN RWL4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 17.770 1.050 18.030 ;
        RECT 1.050 17.740 1.310 18.060 ;
    END
  END RWL4
  PIN WWL5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 21.565 1.050 21.825 ;
        RECT 1.050 21.535 1.310 21.855 ;
    END
  END WWL5
  PIN RWL5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 20.530 1.050 20.790 ;
        RECT 1.050 20.500 1.310 20.820 ;
    END
  END RWL5
  PIN WWL6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 22.675 1.050 22.935 ;
        RECT 1.050 22.645 1.310 22.965 ;
    END
  END WWL6
  PIN RWL6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 23.710 1.050 23.970 ;
        RECT 1.050 23.680 1.310 24.000 ;
    END
  END RWL6
  PIN WWL7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 27.505 1.050 27.765 ;
        RECT 1.050 27.475 1.310 27.795 ;
    END
  END WWL7
  PIN RWL7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 26.470 1.050 26.730 ;
        RECT 1.050 26.440 1.310 26.760 ;
    END
  END RWL7
  PIN WWL8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 28.615 1.050 28.875 ;
        RECT 1.050 28.585 1.310 28.905 ;
    END
  END WWL8
  PIN RWL8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 29.650 1.050 29.910 ;
        RECT 1.050 29.620 1.310 29.940 ;
    END
  END RWL8
  PIN WBL0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.810 0.000 7.070 31.160 ;
    END
  END WBL0
  PIN WBLB0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.570 0.000 8.830 31.160 ;
    END
  END WBLB0
  PIN RBL0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.370 0.000 5.630 31.160 ;
    END
  END RBL0
  PIN WBL1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.890 0.000 11.150 31.160 ;
    END
  END WBL1
  PIN WBLB1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.130 0.000 9.390 31.160 ;
    END
  END WBLB1
  PIN RBL1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.330 0.000 12.590 31.160 ;
    END
  END RBL1
  PIN WBL2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.330 0.000 14.590 31.160 ;
    END
  END WBL2
  PIN WBLB2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.090 0.000 16.350 31.160 ;
    END
  END WBLB2
  PIN RBL2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.890 0.000 13.150 31.160 ;
    END
  END RBL2
  PIN WBL3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 18.410 0.000 18.670 31.160 ;
    END
  END WBL3
  PIN WBLB3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.650 0.000 16.910 31.160 ;
    END
  END WBLB3
  PIN RBL3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 19.850 0.000 20.110 31.160 ;
    END
  END RBL3
  PIN WBL4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.850 0.000 22.110 31.160 ;
    END
  END WBL4
  PIN WBLB4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 23.610 0.000 23.870 31.160 ;
    END
  END WBLB4
  PIN RBL4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 20.410 0.000 20.670 31.160 ;
    END
  END RBL4
  PIN WBL5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 25.930 0.000 26.190 31.160 ;
    END
  END WBL5
  PIN WBLB5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 24.170 0.000 24.430 31.160 ;
    END
  END WBLB5
  PIN RBL5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.370 0.000 27.630 31.160 ;
    END
  END RBL5
  PIN WBL6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 29.370 0.000 29.630 31.160 ;
    END
  END WBL6
  PIN WBLB6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 31.130 0.000 31.390 31.160 ;
    END
  END WBLB6
  PIN RBL6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.930 0.000 28.190 31.160 ;
    END
  END RBL6
  PIN WBL7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 33.450 0.000 33.710 31.160 ;
    END
  END WBL7
  PIN WBLB7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 31.690 0.000 31.950 31.160 ;
    END
  END WBLB7
  PIN RBL7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 34.890 0.000 35.150 31.160 ;
    END
  END RBL7
  PIN WBL8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 36.890 0.000 37.150 31.160 ;
    END
  END WBL8
  PIN WBLB8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 38.650 0.000 38.910 31.160 ;
    END
  END WBLB8
  PIN RBL8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 35.450 0.000 35.710 31.160 ;
    END
  END RBL8
  PIN WBL9
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 40.970 0.000 41.230 31.160 ;
    END
  END WBL9
  PIN WBLB9
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 39.210 0.000 39.470 31.160 ;
    END
  END WBLB9
  PIN RBL9
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 42.410 0.000 42.670 31.160 ;
    END
  END RBL9
  PIN WBL10
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 44.410 0.000 44.670 31.160 ;
    END
  END WBL10
  PIN WBLB10
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 46.170 0.000 46.430 31.160 ;
    END
  END WBLB10
  PIN RBL10
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 42.970 0.000 43.230 31.160 ;
    END
  END RBL10
  PIN WBL11
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 48.490 0.000 48.750 31.160 ;
    END
  END WBL11
  PIN WBLB11
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 46.730 0.000 46.990 31.160 ;
    END
  END WBLB11
  PIN RBL11
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 49.930 0.000 50.190 31.160 ;
    END
  END RBL11
  PIN WBL12
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 51.930 0.000 52.190 31.160 ;
    END
  END WBL12
  PIN WBLB12
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 53.690 0.000 53.950 31.160 ;
    END
  END WBLB12
  PIN RBL12
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 50.490 0.000 50.750 31.160 ;
    END
  END RBL12
  PIN WBL13
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 56.010 0.000 56.270 31.160 ;
    END
  END WBL13
  PIN WBLB13
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 54.250 0.000 54.510 31.160 ;
    END
  END WBLB13
  PIN RBL13
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 57.450 0.000 57.710 31.160 ;
    END
  END RBL13
  PIN WBL14
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 59.450 0.000 59.710 31.160 ;
    END
  END WBL14
  PIN WBLB14
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 61.210 0.000 61.470 31.160 ;
    END
  END WBLB14
  PIN RBL14
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 58.010 0.000 58.270 31.160 ;
    END
  END RBL14
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 63.370 1.450 63.630 34.130 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.390 0.390 66.450 0.870 ;
        RECT 0.390 0.870 0.870 34.720 ;
        RECT 0.390 34.720 65.970 35.200 ;
        RECT 1.460 4.130 65.970 4.730 ;
        RECT 1.460 10.070 65.970 10.670 ;
        RECT 1.460 16.010 65.970 16.610 ;
        RECT 1.460 21.950 65.970 22.550 ;
        RECT 1.460 27.890 65.970 28.490 ;
        RECT 1.460 33.830 65.970 34.130 ;
        RECT 65.970 0.870 66.450 35.200 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 66.540 35.290 ;
    LAYER met1 ;
      RECT 0.000 0.000 0.110 35.290 ;
      RECT 0.110 0.000 66.540 0.110 ;
      RECT 1.050 4.825 1.150 5.145 ;
      RECT 1.050 5.860 1.150 6.180 ;
      RECT 1.050 8.620 1.150 8.940 ;
      RECT 1.050 9.655 1.150 9.975 ;
      RECT 1.050 10.765 1.310 10.950 ;
      RECT 1.050 10.950 65.690 11.085 ;
      RECT 1.050 11.800 1.150 12.120 ;
      RECT 1.050 14.560 1.150 14.880 ;
      RECT 1.050 15.595 65.690 15.730 ;
      RECT 1.050 15.730 1.310 15.915 ;
      RECT 1.050 16.705 1.150 17.025 ;
      RECT 1.050 17.740 1.150 18.060 ;
      RECT 1.050 20.500 1.150 20.820 ;
      RECT 1.050 21.535 1.150 21.855 ;
      RECT 1.050 22.645 1.150 22.965 ;
      RECT 1.050 23.680 1.150 24.000 ;
      RECT 1.050 26.440 1.150 26.760 ;
      RECT 1.050 27.475 1.150 27.795 ;
      RECT 1.050 28.585 1.180 28.905 ;
      RECT 1.050 29.620 1.150 29.940 ;
      RECT 1.150 1.150 1.180 10.765 ;
      RECT 1.150 11.085 65.690 15.595 ;
      RECT 1.150 15.915 1.180 28.585 ;
      RECT 1.150 28.905 1.180 34.440 ;
      RECT 1.180 1.150 65.690 3.850 ;
      RECT 1.180 4.825 1.310 9.975 ;
      RECT 1.180 16.705 1.310 21.855 ;
      RECT 1.180 22.645 1.310 27.795 ;
      RECT 1.180 28.585 1.310 33.550 ;
      RECT 1.180 34.410 65.690 34.440 ;
      RECT 1.310 4.870 61.620 9.930 ;
      RECT 1.310 10.810 61.620 10.950 ;
      RECT 1.310 15.730 61.620 15.870 ;
      RECT 1.310 16.750 61.620 21.810 ;
      RECT 1.310 22.690 61.620 27.750 ;
      RECT 1.310 28.630 61.620 33.550 ;
      RECT 61.620 5.010 65.690 9.790 ;
      RECT 61.620 16.890 65.690 21.670 ;
      RECT 61.620 22.830 65.690 27.610 ;
      RECT 61.620 28.770 65.690 33.550 ;
    LAYER met2 ;
      RECT 0.000 0.000 5.090 4.545 ;
      RECT 0.000 4.545 0.770 4.575 ;
      RECT 0.000 5.395 0.770 5.425 ;
      RECT 0.000 5.425 1.590 5.580 ;
      RECT 0.000 5.580 0.770 5.610 ;
      RECT 0.000 6.430 0.770 6.460 ;
      RECT 0.000 6.460 1.590 8.340 ;
      RECT 0.000 8.340 0.770 8.370 ;
      RECT 0.000 9.190 0.770 9.220 ;
      RECT 0.000 9.220 1.590 9.375 ;
      RECT 0.000 9.375 0.770 9.405 ;
      RECT 0.000 10.225 0.770 10.255 ;
      RECT 0.000 10.255 1.590 10.485 ;
      RECT 0.000 10.485 0.770 10.515 ;
      RECT 0.000 11.335 0.770 11.365 ;
      RECT 0.000 11.365 1.590 11.520 ;
      RECT 0.000 11.520 0.770 11.550 ;
      RECT 0.000 12.370 0.770 12.400 ;
      RECT 0.000 12.400 1.590 14.280 ;
      RECT 0.000 14.280 0.770 14.310 ;
      RECT 0.000 15.130 0.770 15.160 ;
      RECT 0.000 15.160 1.590 15.315 ;
      RECT 0.000 15.315 0.770 15.345 ;
      RECT 0.000 16.165 0.770 16.195 ;
      RECT 0.000 16.195 1.590 16.425 ;
      RECT 0.000 16.425 0.770 16.455 ;
      RECT 0.000 17.275 0.770 17.305 ;
      RECT 0.000 17.305 1.590 17.460 ;
      RECT 0.000 17.460 0.770 17.490 ;
      RECT 0.000 18.310 0.770 18.340 ;
      RECT 0.000 18.340 1.590 20.220 ;
      RECT 0.000 20.220 0.770 20.250 ;
      RECT 0.000 21.070 0.770 21.100 ;
      RECT 0.000 21.100 1.590 21.255 ;
      RECT 0.000 21.255 0.770 21.285 ;
      RECT 0.000 22.105 0.770 22.135 ;
      RECT 0.000 22.135 1.590 22.365 ;
      RECT 0.000 22.365 0.770 22.395 ;
      RECT 0.000 23.215 0.770 23.245 ;
      RECT 0.000 23.245 1.590 23.400 ;
      RECT 0.000 23.400 0.770 23.430 ;
      RECT 0.000 24.250 0.770 24.280 ;
      RECT 0.000 24.280 1.590 26.160 ;
      RECT 0.000 26.160 0.770 26.190 ;
      RECT 0.000 27.010 0.770 27.040 ;
      RECT 0.000 27.040 1.590 27.195 ;
      RECT 0.000 27.195 0.770 27.225 ;
      RECT 0.000 28.045 0.770 28.075 ;
      RECT 0.000 28.075 1.590 28.305 ;
      RECT 0.000 28.305 0.770 28.335 ;
      RECT 0.000 29.155 0.770 29.185 ;
      RECT 0.000 29.185 1.590 29.340 ;
      RECT 0.000 29.340 0.770 29.370 ;
      RECT 0.000 30.190 0.770 30.220 ;
      RECT 0.000 30.220 5.090 31.440 ;
      RECT 0.000 31.440 61.750 34.410 ;
      RECT 0.000 34.410 66.540 35.290 ;
      RECT 1.590 4.545 5.090 30.220 ;
      RECT 5.910 0.000 6.530 31.440 ;
      RECT 7.250 5.375 8.390 6.960 ;
      RECT 7.250 7.840 8.390 9.425 ;
      RECT 7.250 11.315 8.390 12.900 ;
      RECT 7.250 13.780 8.390 15.365 ;
      RECT 7.250 17.255 8.390 18.840 ;
      RECT 7.250 19.720 8.390 21.305 ;
      RECT 7.250 23.195 8.390 24.780 ;
      RECT 7.250 25.660 8.390 27.245 ;
      RECT 7.250 29.135 8.390 30.720 ;
      RECT 7.350 0.000 8.290 5.375 ;
      RECT 7.350 6.960 8.290 7.840 ;
      RECT 7.350 9.425 8.290 11.315 ;
      RECT 7.350 12.900 8.290 13.780 ;
      RECT 7.350 15.365 8.290 17.255 ;
      RECT 7.350 18.840 8.290 19.720 ;
      RECT 7.350 21.305 8.290 23.195 ;
      RECT 7.350 24.780 8.290 25.660 ;
      RECT 7.350 27.245 8.290 29.135 ;
      RECT 7.350 30.720 8.290 31.440 ;
      RECT 9.570 5.375 10.710 6.960 ;
      RECT 9.570 7.840 10.710 9.425 ;
      RECT 9.570 11.315 10.710 12.900 ;
      RECT 9.570 13.780 10.710 15.365 ;
      RECT 9.570 17.255 10.710 18.840 ;
      RECT 9.570 19.720 10.710 21.305 ;
      RECT 9.570 23.195 10.710 24.780 ;
      RECT 9.570 25.660 10.710 27.245 ;
      RECT 9.570 29.135 10.710 30.720 ;
      RECT 9.670 0.000 10.610 5.375 ;
      RECT 9.670 6.960 10.610 7.840 ;
      RECT 9.670 9.425 10.610 11.315 ;
      RECT 9.670 12.900 10.610 13.780 ;
      RECT 9.670 15.365 10.610 17.255 ;
      RECT 9.670 18.840 10.610 19.720 ;
      RECT 9.670 21.305 10.610 23.195 ;
      RECT 9.670 24.780 10.610 25.660 ;
      RECT 9.670 27.245 10.610 29.135 ;
      RECT 9.670 30.720 10.610 31.440 ;
      RECT 11.430 0.000 12.050 31.440 ;
      RECT 13.430 0.000 14.050 31.440 ;
      RECT 14.770 5.375 15.910 6.960 ;
      RECT 14.770 7.840 15.910 9.425 ;
      RECT 14.770 11.315 15.910 12.900 ;
      RECT 14.770 13.780 15.910 15.365 ;
      RECT 14.770 17.255 15.910 18.840 ;
      RECT 14.770 19.720 15.910 21.305 ;
      RECT 14.770 23.195 15.910 24.780 ;
      RECT 14.770 25.660 15.910 27.245 ;
      RECT 14.770 29.135 15.910 30.720 ;
      RECT 14.870 0.000 15.810 5.375 ;
      RECT 14.870 6.960 15.810 7.840 ;
      RECT 14.870 9.425 15.810 11.315 ;
      RECT 14.870 12.900 15.810 13.780 ;
      RECT 14.870 15.365 15.810 17.255 ;
      RECT 14.870 18.840 15.810 19.720 ;
      RECT 14.870 21.305 15.810 23.195 ;
      RECT 14.870 24.780 15.810 25.660 ;
      RECT 14.870 27.245 15.810 29.135 ;
      RECT 14.870 30.720 15.810 31.440 ;
      RECT 17.090 5.375 18.230 6.960 ;
      RECT 17.090 7.840 18.230 9.425 ;
      RECT 17.090 11.315 18.230 12.900 ;
      RECT 17.090 13.780 18.230 15.365 ;
      RECT 17.090 17.255 18.230 18.840 ;
      RECT 17.090 19.720 18.230 21.305 ;
      RECT 17.090 23.195 18.230 24.780 ;
      RECT 17.090 25.660 18.230 27.245 ;
      RECT 17.090 29.135 18.230 30.720 ;
      RECT 17.190 0.000 18.130 5.375 ;
      RECT 17.190 6.960 18.130 7.840 ;
      RECT 17.190 9.425 18.130 11.315 ;
      RECT 17.190 12.900 18.130 13.780 ;
      RECT 17.190 15.365 18.130 17.255 ;
      RECT 17.190 18.840 18.130 19.720 ;
      RECT 17.190 21.305 18.130 23.195 ;
      RECT 17.190 24.780 18.130 25.660 ;
      RECT 17.190 27.245 18.130 29.135 ;
      RECT 17.190 30.720 18.130 31.440 ;
      RECT 18.950 0.000 19.570 31.440 ;
      RECT 20.950 0.000 21.570 31.440 ;
      RECT 22.290 5.375 23.430 6.960 ;
      RECT 22.290 7.840 23.430 9.425 ;
      RECT 22.290 11.315 23.430 12.900 ;
      RECT 22.290 13.780 23.430 15.365 ;
      RECT 22.290 17.255 23.430 18.840 ;
      RECT 22.290 19.720 23.430 21.305 ;
      RECT 22.290 23.195 23.430 24.780 ;
      RECT 22.290 25.660 23.430 27.245 ;
      RECT 22.290 29.135 23.430 30.720 ;
      RECT 22.390 0.000 23.330 5.375 ;
      RECT 22.390 6.960 23.330 7.840 ;
      RECT 22.390 9.425 23.330 11.315 ;
      RECT 22.390 12.900 23.330 13.780 ;
      RECT 22.390 15.365 23.330 17.255 ;
      RECT 22.390 18.840 23.330 19.720 ;
      RECT 22.390 21.305 23.330 23.195 ;
      RECT 22.390 24.780 23.330 25.660 ;
      RECT 22.390 27.245 23.330 29.135 ;
      RECT 22.390 30.720 23.330 31.440 ;
      RECT 24.610 5.375 25.750 6.960 ;
      RECT 24.610 7.840 25.750 9.425 ;
      RECT 24.610 11.315 25.750 12.900 ;
      RECT 24.610 13.780 25.750 15.365 ;
      RECT 24.610 17.255 25.750 18.840 ;
      RECT 24.610 19.720 25.750 21.305 ;
      RECT 24.610 23.195 25.750 24.780 ;
      RECT 24.610 25.660 25.750 27.245 ;
      RECT 24.610 29.135 25.750 30.720 ;
      RECT 24.710 0.000 25.650 5.375 ;
      RECT 24.710 6.960 25.650 7.840 ;
      RECT 24.710 9.425 25.650 11.315 ;
      RECT 24.710 12.900 25.650 13.780 ;
      RECT 24.710 15.365 25.650 17.255 ;
      RECT 24.710 18.840 25.650 19.720 ;
      RECT 24.710 21.305 25.650 23.195 ;
      RECT 24.710 24.780 25.650 25.660 ;
      RECT 24.710 27.245 25.650 29.135 ;
      RECT 24.710 30.720 25.650 31.440 ;
      RECT 26.470 0.000 27.090 31.440 ;
      RECT 28.470 0.000 29.090 31.440 ;
      RECT 29.810 5.375 30.950 6.960 ;
      RECT 29.810 7.840 30.950 9.425 ;
      RECT 29.810 11.315 30.950 12.900 ;
      RECT 29.810 13.780 30.950 15.365 ;
      RECT 29.810 17.255 30.950 18.840 ;
      RECT 29.810 19.720 30.950 21.305 ;
      RECT 29.810 23.195 30.950 24.780 ;
      RECT 29.810 25.660 30.950 27.245 ;
      RECT 29.810 29.135 30.950 30.720 ;
      RECT 29.910 0.000 30.850 5.375 ;
      RECT 29.910 6.960 30.850 7.840 ;
      RECT 29.910 9.425 30.850 11.315 ;
      RECT 29.910 12.900 30.850 13.780 ;
      RECT 29.910 15.365 30.850 17.255 ;
      RECT 29.910 18.840 30.850 19.720 ;
      RECT 29.910 21.305 30.850 23.195 ;
      RECT 29.910 24.780 30.850 25.660 ;
      RECT 29.910 27.245 30.850 29.135 ;
      RECT 29.910 30.720 30.850 31.440 ;
      RECT 32.130 5.375 33.270 6.960 ;
      RECT 32.130 7.840 33.270 9.425 ;
      RECT 32.130 11.315 33.270 12.900 ;
      RECT 32.130 13.780 33.270 15.365 ;
      RECT 32.130 17.255 33.270 18.840 ;
      RECT 32.130 19.720 33.270 21.305 ;
      RECT 32.130 23.195 33.270 24.780 ;
      RECT 32.130 25.660 33.270 27.245 ;
      RECT 32.130 29.135 33.270 30.720 ;
      RECT 32.230 0.000 33.170 5.375 ;
      RECT 32.230 6.960 33.170 7.840 ;
      RECT 32.230 9.425 33.170 11.315 ;
      RECT 32.230 12.900 33.170 13.780 ;
      RECT 32.230 15.365 33.170 17.255 ;
      RECT 32.230 18.840 33.170 19.720 ;
      RECT 32.230 21.305 33.170 23.195 ;
      RECT 32.230 24.780 33.170 25.660 ;
      RECT 32.230 27.245 33.170 29.135 ;
      RECT 32.230 30.720 33.170 31.440 ;
      RECT 33.990 0.000 34.610 31.440 ;
      RECT 35.990 0.000 36.610 31.440 ;
      RECT 37.330 5.375 38.470 6.960 ;
      RECT 37.330 7.840 38.470 9.425 ;
      RECT 37.330 11.315 38.470 12.900 ;
      RECT 37.330 13.780 38.470 15.365 ;
      RECT 37.330 17.255 38.470 18.840 ;
      RECT 37.330 19.720 38.470 21.305 ;
      RECT 37.330 23.195 38.470 24.780 ;
      RECT 37.330 25.660 38.470 27.245 ;
      RECT 37.330 29.135 38.470 30.720 ;
      RECT 37.430 0.000 38.370 5.375 ;
      RECT 37.430 6.960 38.370 7.840 ;
      RECT 37.430 9.425 38.370 11.315 ;
      RECT 37.430 12.900 38.370 13.780 ;
      RECT 37.430 15.365 38.370 17.255 ;
      RECT 37.430 18.840 38.370 19.720 ;
      RECT 37.430 21.305 38.370 23.195 ;
      RECT 37.430 24.780 38.370 25.660 ;
      RECT 37.430 27.245 38.370 29.135 ;
      RECT 37.430 30.720 38.370 31.440 ;
      RECT 39.650 5.375 40.790 6.960 ;
      RECT 39.650 7.840 40.790 9.425 ;
      RECT 39.650 11.315 40.790 12.900 ;
      RECT 39.650 13.780 40.790 15.365 ;
      RECT 39.650 17.255 40.790 18.840 ;
      RECT 39.650 19.720 40.790 21.305 ;
      RECT 39.650 23.195 40.790 24.780 ;
      RECT 39.650 25.660 40.790 27.245 ;
      RECT 39.650 29.135 40.790 30.720 ;
      RECT 39.750 0.000 40.690 5.375 ;
      RECT 39.750 6.960 40.690 7.840 ;
      RECT 39.750 9.425 40.690 11.315 ;
      RECT 39.750 12.900 40.690 13.780 ;
      RECT 39.750 15.365 40.690 17.255 ;
      RECT 39.750 18.840 40.690 19.720 ;
      RECT 39.750 21.305 40.690 23.195 ;
      RECT 39.750 24.780 40.690 25.660 ;
      RECT 39.750 27.245 40.690 29.135 ;
      RECT 39.750 30.720 40.690 31.440 ;
      RECT 41.510 0.000 42.130 31.440 ;
      RECT 43.510 0.000 44.130 31.440 ;
      RECT 44.850 5.375 45.990 6.960 ;
      RECT 44.850 7.840 45.990 9.425 ;
      RECT 44.850 11.315 45.990 12.900 ;
      RECT 44.850 13.780 45.990 15.365 ;
      RECT 44.850 17.255 45.990 18.840 ;
      RECT 44.850 19.720 45.990 21.305 ;
      RECT 44.850 23.195 45.990 24.780 ;
      RECT 44.850 25.660 45.990 27.245 ;
      RECT 44.850 29.135 45.990 30.720 ;
      RECT 44.950 0.000 45.890 5.375 ;
      RECT 44.950 6.960 45.890 7.840 ;
      RECT 44.950 9.425 45.890 11.315 ;
      RECT 44.950 12.900 45.890 13.780 ;
      RECT 44.950 15.365 45.890 17.255 ;
      RECT 44.950 18.840 45.890 19.720 ;
      RECT 44.950 21.305 45.890 23.195 ;
      RECT 44.950 24.780 45.890 25.660 ;
      RECT 44.950 27.245 45.890 29.135 ;
      RECT 44.950 30.720 45.890 31.440 ;
      RECT 47.170 5.375 48.310 6.960 ;
      RECT 47.170 7.840 48.310 9.425 ;
      RECT 47.170 11.315 48.310 12.900 ;
      RECT 47.170 13.780 48.310 15.365 ;
      RECT 47.170 17.255 48.310 18.840 ;
      RECT 47.170 19.720 48.310 21.305 ;
      RECT 47.170 23.195 48.310 24.780 ;
      RECT 47.170 25.660 48.310 27.245 ;
      RECT 47.170 29.135 48.310 30.720 ;
      RECT 47.270 0.000 48.210 5.375 ;
      RECT 47.270 6.960 48.210 7.840 ;
      RECT 47.270 9.425 48.210 11.315 ;
      RECT 47.270 12.900 48.210 13.780 ;
      RECT 47.270 15.365 48.210 17.255 ;
      RECT 47.270 18.840 48.210 19.720 ;
      RECT 47.270 21.305 48.210 23.195 ;
      RECT 47.270 24.780 48.210 25.660 ;
      RECT 47.270 27.245 48.210 29.135 ;
      RECT 47.270 30.720 48.210 31.440 ;
      RECT 49.030 0.000 49.650 31.440 ;
      RECT 51.030 0.000 51.650 31.440 ;
      RECT 52.370 5.375 53.510 6.960 ;
      RECT 52.370 7.840 53.510 9.425 ;
      RECT 52.370 11.315 53.510 12.900 ;
      RECT 52.370 13.780 53.510 15.365 ;
      RECT 52.370 17.255 53.510 18.840 ;
      RECT 52.370 19.720 53.510 21.305 ;
      RECT 52.370 23.195 53.510 24.780 ;
      RECT 52.370 25.660 53.510 27.245 ;
      RECT 52.370 29.135 53.510 30.720 ;
      RECT 52.470 0.000 53.410 5.375 ;
      RECT 52.470 6.960 53.410 7.840 ;
      RECT 52.470 9.425 53.410 11.315 ;
      RECT 52.470 12.900 53.410 13.780 ;
      RECT 52.470 15.365 53.410 17.255 ;
      RECT 52.470 18.840 53.410 19.720 ;
      RECT 52.470 21.305 53.410 23.195 ;
      RECT 52.470 24.780 53.410 25.660 ;
      RECT 52.470 27.245 53.410 29.135 ;
      RECT 52.470 30.720 53.410 31.440 ;
      RECT 54.690 5.375 55.830 6.960 ;
      RECT 54.690 7.840 55.830 9.425 ;
      RECT 54.690 11.315 55.830 12.900 ;
      RECT 54.690 13.780 55.830 15.365 ;
      RECT 54.690 17.255 55.830 18.840 ;
      RECT 54.690 19.720 55.830 21.305 ;
      RECT 54.690 23.195 55.830 24.780 ;
      RECT 54.690 25.660 55.830 27.245 ;
      RECT 54.690 29.135 55.830 30.720 ;
      RECT 54.790 0.000 55.730 5.375 ;
      RECT 54.790 6.960 55.730 7.840 ;
      RECT 54.790 9.425 55.730 11.315 ;
      RECT 54.790 12.900 55.730 13.780 ;
      RECT 54.790 15.365 55.730 17.255 ;
      RECT 54.790 18.840 55.730 19.720 ;
      RECT 54.790 21.305 55.730 23.195 ;
      RECT 54.790 24.780 55.730 25.660 ;
      RECT 54.790 27.245 55.730 29.135 ;
      RECT 54.790 30.720 55.730 31.440 ;
      RECT 56.550 0.000 57.170 31.440 ;
      RECT 58.550 0.000 59.170 31.440 ;
      RECT 59.890 5.375 61.030 6.960 ;
      RECT 59.890 7.840 61.030 9.425 ;
      RECT 59.890 11.315 61.030 12.900 ;
      RECT 59.890 13.780 61.030 15.365 ;
      RECT 59.890 17.255 61.030 18.840 ;
      RECT 59.890 19.720 61.030 21.305 ;
      RECT 59.890 23.195 61.030 24.780 ;
      RECT 59.890 25.660 61.030 27.245 ;
      RECT 59.890 29.135 61.030 30.720 ;
      RECT 59.990 0.000 60.930 5.375 ;
      RECT 59.990 6.960 60.930 7.840 ;
      RECT 59.990 9.425 60.930 11.315 ;
      RECT 59.990 12.900 60.930 13.780 ;
      RECT 59.990 15.365 60.930 17.255 ;
      RECT 59.990 18.840 60.930 19.720 ;
      RECT 59.990 21.305 60.930 23.195 ;
      RECT 59.990 24.780 60.930 25.660 ;
      RECT 59.990 27.245 60.930 29.135 ;
      RECT 59.990 30.720 60.930 31.440 ;
      RECT 61.750 0.000 66.540 1.170 ;
      RECT 61.750 1.170 63.090 34.410 ;
      RECT 63.910 1.170 66.540 34.410 ;
    LAYER met3 ;
      RECT 0.000 0.000 66.540 35.290 ;
  END
END onarow_core8t_9x15

END LIBRARY
