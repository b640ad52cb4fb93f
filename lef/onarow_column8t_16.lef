# LEF abstract of onarow_column8t_16
# Written by onarow/views/lef.py from the cell's GDS and the ports of its .subckt line; edit the generator, not this file.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onarow_column8t_16
  CLASS BLOCK ;
  FOREIGN onarow_column8t_16 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.760 BY 52.620 ;
  SYMMETRY X Y ;
  PIN WWL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.540 3.760 5.770 ;
    END
  END WWL0
  PIN RWL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.575 3.760 6.805 ;
    END
  END RWL0
  PIN WWL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 10.370 3.760 10.600 ;
    END
  END WWL1
  PIN RWL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 9.335 3.760 9.565 ;
    END
  END RWL1
  PIN WWL2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 11.480 3.760 11.710 ;
    END
  END WWL2
  PIN RWL2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 12.515 3.760 12.745 ;
    END
  END RWL2
  PIN WWL3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 16.310 3.760 16.540 ;
    END
  END WWL3
  PIN RWL3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 15.275 3.760 15.505 ;
    END
  END RWL3
  PIN WWL4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 17.420 3.760 17.650 ;
    END
  END WWL4
  PIN RWL4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 18.455 3.760 18.685 ;
    END
  END RWL4
  PIN WWL5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 22.250 3.760 22.480 ;
    END
  END WWL5
  PIN RWL5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 21.215 3.760 21.445 ;
    END
  END RWL5
  PIN WWL6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 23.360 3.760 23.590 ;
    END
  END WWL6
  PIN RWL6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 24.395 3.760 24.625 ;
    END
  END RWL6
  PIN WWL7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 28.190 3.760 28.420 ;
    END
  END WWL7
  PIN RWL7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 27.155 3.760 27.385 ;
    END
  END RWL7
  PIN WWL8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 29.300 3.760 29.530 ;
    END
  END WWL8
  PIN RWL8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 30.335 3.760 30.565 ;
    END
  END RWL8
  PIN WWL9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 34.130 3.760 34.360 ;
    END
  END WWL9
  PIN RWL9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 33.095 3.760 33.325 ;
    END
  END RWL9
  PIN WWL10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 35.240 3.760 35.470 ;
    END
  END WWL10
  PIN RWL10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 36.275 3.760 36.505 ;
    END
  END RWL10
  PIN WWL11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 40.070 3.760 40.300 ;
    END
  END WWL11
  PIN RWL11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 39.035 3.760 39.265 ;
    END
  END RWL11
  PIN WWL12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 41.180 3.760 41.410 ;
    END
  END WWL12
  PIN RWL12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 42.215 3.760 42.445 ;
    END
  END RWL12
  PIN WWL13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 46.010 3.760 46.240 ;
    END
  END WWL13
  PIN RWL13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 44.975 3.760 45.205 ;
    END
  END RWL13
  PIN WWL14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 47.120 3.760 47.350 ;
    END
  END WWL14
  PIN RWL14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 48.155 3.760 48.385 ;
    END
  END RWL14
  PIN WWL15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 51.950 3.760 52.180 ;
    END
  END WWL15
  PIN RWL15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 50.915 3.760 51.145 ;
    END
  END RWL15
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.590 0.000 1.850 52.620 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.350 0.000 3.610 52.620 ;
    END
  END WBLB
  PIN RBL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.150 1.220 0.410 52.620 ;
    END
  END RBL
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.100 3.760 0.330 ;
    END
  END PRE_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.470 0.000 2.730 3.250 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.850 2.190 1.150 52.620 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 2.440 5.120 2.760 5.380 ;
        RECT 2.440 10.910 2.760 11.170 ;
        RECT 2.440 16.850 2.760 17.110 ;
        RECT 2.440 22.790 2.760 23.050 ;
        RECT 2.440 28.730 2.760 28.990 ;
        RECT 2.440 34.670 2.760 34.930 ;
        RECT 2.440 40.610 2.760 40.870 ;
        RECT 2.440 46.550 2.760 46.810 ;
        RECT 2.440 52.340 2.760 52.600 ;
        RECT 2.450 5.100 2.750 5.120 ;
        RECT 2.450 5.380 2.750 10.910 ;
        RECT 2.450 11.170 2.750 16.850 ;
        RECT 2.450 17.110 2.750 22.790 ;
        RECT 2.450 23.050 2.750 28.730 ;
        RECT 2.450 28.990 2.750 34.670 ;
        RECT 2.450 34.930 2.750 40.610 ;
        RECT 2.450 40.870 2.750 46.550 ;
        RECT 2.450 46.810 2.750 52.340 ;
        RECT 2.450 52.600 2.750 52.620 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 3.760 52.620 ;
    LAYER met1 ;
      RECT 0.000 0.610 3.760 5.400 ;
      RECT 0.000 6.050 3.350 6.295 ;
      RECT 0.000 7.085 3.760 9.055 ;
      RECT 0.000 9.845 3.350 10.090 ;
      RECT 0.000 10.740 3.760 11.340 ;
      RECT 0.000 11.990 3.350 12.235 ;
      RECT 0.000 13.025 3.760 14.995 ;
      RECT 0.000 15.785 3.350 16.030 ;
      RECT 0.000 16.680 3.760 17.280 ;
      RECT 0.000 17.930 3.350 18.175 ;
      RECT 0.000 18.965 3.760 20.935 ;
      RECT 0.000 21.725 3.350 21.970 ;
      RECT 0.000 22.620 3.760 23.220 ;
      RECT 0.000 23.870 3.350 24.115 ;
      RECT 0.000 24.905 3.760 26.875 ;
      RECT 0.000 27.665 3.350 27.910 ;
      RECT 0.000 28.560 3.760 29.160 ;
      RECT 0.000 29.810 3.350 30.055 ;
      RECT 0.000 30.845 3.760 32.815 ;
      RECT 0.000 33.605 3.350 33.850 ;
      RECT 0.000 34.500 3.760 35.100 ;
      RECT 0.000 35.750 3.350 35.995 ;
      RECT 0.000 36.785 3.760 38.755 ;
      RECT 0.000 39.545 3.350 39.790 ;
      RECT 0.000 40.440 3.760 41.040 ;
      RECT 0.000 41.690 3.350 41.935 ;
      RECT 0.000 42.725 3.760 44.695 ;
      RECT 0.000 45.485 3.350 45.730 ;
      RECT 0.000 46.380 3.760 46.980 ;
      RECT 0.000 47.630 3.350 47.875 ;
      RECT 0.000 48.665 3.760 50.635 ;
      RECT 0.000 51.425 3.350 51.670 ;
      RECT 0.000 52.320 3.760 52.620 ;
      RECT 0.150 6.045 0.410 6.050 ;
      RECT 0.150 6.295 0.410 6.365 ;
      RECT 0.150 9.775 0.410 9.845 ;
      RECT 0.150 10.090 0.410 10.095 ;
      RECT 0.150 11.985 0.410 11.990 ;
      RECT 0.150 12.235 0.410 12.305 ;
      RECT 0.150 15.715 0.410 15.785 ;
      RECT 0.150 16.030 0.410 16.035 ;
      RECT 0.150 17.925 0.410 17.930 ;
      RECT 0.150 18.175 0.410 18.245 ;
      RECT 0.150 21.655 0.410 21.725 ;
      RECT 0.150 21.970 0.410 21.975 ;
      RECT 0.150 23.865 0.410 23.870 ;
      RECT 0.150 24.115 0.410 24.185 ;
      RECT 0.150 27.595 0.410 27.665 ;
      RECT 0.150 27.910 0.410 27.915 ;
      RECT 0.150 29.805 0.410 29.810 ;
      RECT 0.150 30.055 0.410 30.125 ;
      RECT 0.150 33.535 0.410 33.605 ;
      RECT 0.150 33.850 0.410 33.855 ;
      RECT 0.150 35.745 0.410 35.750 ;
      RECT 0.150 35.995 0.410 36.065 ;
      RECT 0.150 39.475 0.410 39.545 ;
      RECT 0.150 39.790 0.410 39.795 ;
      RECT 0.150 41.685 0.410 41.690 ;
      RECT 0.150 41.935 0.410 42.005 ;
      RECT 0.150 45.415 0.410 45.485 ;
      RECT 0.150 45.730 0.410 45.735 ;
      RECT 0.150 47.625 0.410 47.630 ;
      RECT 0.150 47.875 0.410 47.945 ;
      RECT 0.150 51.355 0.410 51.425 ;
      RECT 0.150 51.670 0.410 51.675 ;
      RECT 1.590 6.045 1.850 6.050 ;
      RECT 1.590 6.295 1.850 6.365 ;
      RECT 1.590 9.775 1.850 9.845 ;
      RECT 1.590 10.090 1.850 10.095 ;
      RECT 1.590 11.985 1.850 11.990 ;
      RECT 1.590 12.235 1.850 12.305 ;
      RECT 1.590 15.715 1.850 15.785 ;
      RECT 1.590 16.030 1.850 16.035 ;
      RECT 1.590 17.925 1.850 17.930 ;
      RECT 1.590 18.175 1.850 18.245 ;
      RECT 1.590 21.655 1.850 21.725 ;
      RECT 1.590 21.970 1.850 21.975 ;
      RECT 1.590 23.865 1.850 23.870 ;
      RECT 1.590 24.115 1.850 24.185 ;
      RECT 1.590 27.595 1.850 27.665 ;
      RECT 1.590 27.910 1.850 27.915 ;
      RECT 1.590 29.805 1.850 29.810 ;
      RECT 1.590 30.055 1.850 30.125 ;
      RECT 1.590 33.535 1.850 33.605 ;
      RECT 1.590 33.850 1.850 33.855 ;
      RECT 1.590 35.745 1.850 35.750 ;
      RECT 1.590 35.995 1.850 36.065 ;
      RECT 1.590 39.475 1.850 39.545 ;
      RECT 1.590 39.790 1.850 39.795 ;
      RECT 1.590 41.685 1.850 41.690 ;
      RECT 1.590 41.935 1.850 42.005 ;
      RECT 1.590 45.415 1.850 45.485 ;
      RECT 1.590 45.730 1.850 45.735 ;
      RECT 1.590 47.625 1.850 47.630 ;
      RECT 1.590 47.875 1.850 47.945 ;
      RECT 1.590 51.355 1.850 51.425 ;
      RECT 1.590 51.670 1.850 51.675 ;
      RECT 2.030 6.045 2.290 6.050 ;
      RECT 2.030 6.295 2.290 6.365 ;
      RECT 2.030 9.775 2.290 9.845 ;
      RECT 2.030 10.090 2.290 10.095 ;
      RECT 2.030 11.985 2.290 11.990 ;
      RECT 2.030 12.235 2.290 12.305 ;
      RECT 2.030 15.715 2.290 15.785 ;
      RECT 2.030 16.030 2.290 16.035 ;
      RECT 2.030 17.925 2.290 17.930 ;
      RECT 2.030 18.175 2.290 18.245 ;
      RECT 2.030 21.655 2.290 21.725 ;
      RECT 2.030 21.970 2.290 21.975 ;
      RECT 2.030 23.865 2.290 23.870 ;
      RECT 2.030 24.115 2.290 24.185 ;
      RECT 2.030 27.595 2.290 27.665 ;
      RECT 2.030 27.910 2.290 27.915 ;
      RECT 2.030 29.805 2.290 29.810 ;
      RECT 2.030 30.055 2.290 30.125 ;
      RECT 2.030 33.535 2.290 33.605 ;
      RECT 2.030 33.850 2.290 33.855 ;
      RECT 2.030 35.745 2.290 35.750 ;
      RECT 2.030 35.995 2.290 36.065 ;
      RECT 2.030 39.475 2.290 39.545 ;
      RECT 2.030 39.790 2.290 39.795 ;
      RECT 2.030 41.685 2.290 41.690 ;
      RECT 2.030 41.935 2.290 42.005 ;
      RECT 2.030 45.415 2.290 45.485 ;
      RECT 2.030 45.730 2.290 45.735 ;
      RECT 2.030 47.625 2.290 47.630 ;
      RECT 2.030 47.875 2.290 47.945 ;
      RECT 2.030 51.355 2.290 51.425 ;
      RECT 2.030 51.670 2.290 51.675 ;
      RECT 2.470 0.475 2.730 0.610 ;
      RECT 2.910 6.045 3.170 6.050 ;
      RECT 2.910 6.295 3.170 6.365 ;
      RECT 2.910 9.775 3.170 9.845 ;
      RECT 2.910 10.090 3.170 10.095 ;
      RECT 2.910 11.985 3.170 11.990 ;
      RECT 2.910 12.235 3.170 12.305 ;
      RECT 2.910 15.715 3.170 15.785 ;
      RECT 2.910 16.030 3.170 16.035 ;
      RECT 2.910 17.925 3.170 17.930 ;
      RECT 2.910 18.175 3.170 18.245 ;
      RECT 2.910 21.655 3.170 21.725 ;
      RECT 2.910 21.970 3.170 21.975 ;
      RECT 2.910 23.865 3.170 23.870 ;
      RECT 2.910 24.115 3.170 24.185 ;
      RECT 2.910 27.595 3.170 27.665 ;
      RECT 2.910 27.910 3.170 27.915 ;
      RECT 2.910 29.805 3.170 29.810 ;
      RECT 2.910 30.055 3.170 30.125 ;
      RECT 2.910 33.535 3.170 33.605 ;
      RECT 2.910 33.850 3.170 33.855 ;
      RECT 2.910 35.745 3.170 35.750 ;
      RECT 2.910 35.995 3.170 36.065 ;
      RECT 2.910 39.475 3.170 39.545 ;
      RECT 2.910 39.790 3.170 39.795 ;
      RECT 2.910 41.685 3.170 41.690 ;
      RECT 2.910 41.935 3.170 42.005 ;
      RECT 2.910 45.415 3.170 45.485 ;
      RECT 2.910 45.730 3.170 45.735 ;
      RECT 2.910 47.625 3.170 47.630 ;
      RECT 2.910 47.875 3.170 47.945 ;
      RECT 2.910 51.355 3.170 51.425 ;
      RECT 2.910 51.670 3.170 51.675 ;
      RECT 3.350 6.045 3.610 6.365 ;
      RECT 3.350 9.775 3.610 10.095 ;
      RECT 3.350 11.985 3.610 12.305 ;
      RECT 3.350 15.715 3.610 16.035 ;
      RECT 3.350 17.925 3.610 18.245 ;
      RECT 3.350 21.655 3.610 21.975 ;
      RECT 3.350 23.865 3.610 24.185 ;
      RECT 3.350 27.595 3.610 27.915 ;
      RECT 3.350 29.805 3.610 30.125 ;
      RECT 3.350 33.535 3.610 33.855 ;
      RECT 3.350 35.745 3.610 36.065 ;
      RECT 3.350 39.475 3.610 39.795 ;
      RECT 3.350 41.685 3.610 42.005 ;
      RECT 3.350 45.415 3.610 45.735 ;
      RECT 3.350 47.625 3.610 47.945 ;
      RECT 3.350 51.355 3.610 51.675 ;
      RECT 3.610 6.050 3.760 6.295 ;
      RECT 3.610 9.845 3.760 10.090 ;
      RECT 3.610 11.990 3.760 12.235 ;
      RECT 3.610 15.785 3.760 16.030 ;
      RECT 3.610 17.930 3.760 18.175 ;
      RECT 3.610 21.725 3.760 21.970 ;
      RECT 3.610 23.870 3.760 24.115 ;
      RECT 3.610 27.665 3.760 27.910 ;
      RECT 3.610 29.810 3.760 30.055 ;
      RECT 3.610 33.605 3.760 33.850 ;
      RECT 3.610 35.750 3.760 35.995 ;
      RECT 3.610 39.545 3.760 39.790 ;
      RECT 3.610 41.690 3.760 41.935 ;
      RECT 3.610 45.485 3.760 45.730 ;
      RECT 3.610 47.630 3.760 47.875 ;
      RECT 3.610 51.425 3.760 51.670 ;
    LAYER met2 ;
      RECT 0.000 0.000 0.690 0.940 ;
      RECT 0.690 0.000 1.310 1.910 ;
      RECT 2.030 6.045 2.130 7.630 ;
      RECT 2.030 8.510 2.130 10.095 ;
      RECT 2.030 11.985 2.130 13.570 ;
      RECT 2.030 14.450 2.130 16.035 ;
      RECT 2.030 17.925 2.130 19.510 ;
      RECT 2.030 20.390 2.130 21.975 ;
      RECT 2.030 23.865 2.130 25.450 ;
      RECT 2.030 26.330 2.130 27.915 ;
      RECT 2.030 29.805 2.130 31.390 ;
      RECT 2.030 32.270 2.130 33.855 ;
      RECT 2.030 35.745 2.130 37.330 ;
      RECT 2.030 38.210 2.130 39.795 ;
      RECT 2.030 41.685 2.130 43.270 ;
      RECT 2.030 44.150 2.130 45.735 ;
      RECT 2.030 47.625 2.130 49.210 ;
      RECT 2.030 50.090 2.130 51.675 ;
      RECT 2.130 0.000 2.190 3.530 ;
      RECT 2.130 3.530 3.010 4.820 ;
      RECT 2.130 4.820 2.170 4.840 ;
      RECT 2.130 4.840 2.160 52.620 ;
      RECT 2.160 5.660 2.170 10.630 ;
      RECT 2.160 11.450 2.170 16.570 ;
      RECT 2.160 17.390 2.170 22.510 ;
      RECT 2.160 23.330 2.170 28.450 ;
      RECT 2.160 29.270 2.170 34.390 ;
      RECT 2.160 35.210 2.170 40.330 ;
      RECT 2.160 41.150 2.170 46.270 ;
      RECT 2.160 47.090 2.170 52.060 ;
      RECT 2.170 6.045 2.290 7.630 ;
      RECT 2.170 8.510 2.290 10.095 ;
      RECT 2.170 11.985 2.290 13.570 ;
      RECT 2.170 14.450 2.290 16.035 ;
      RECT 2.170 17.925 2.290 19.510 ;
      RECT 2.170 20.390 2.290 21.975 ;
      RECT 2.170 23.865 2.290 25.450 ;
      RECT 2.170 26.330 2.290 27.915 ;
      RECT 2.170 29.805 2.290 31.390 ;
      RECT 2.170 32.270 2.290 33.855 ;
      RECT 2.170 35.745 2.290 37.330 ;
      RECT 2.170 38.210 2.290 39.795 ;
      RECT 2.170 41.685 2.290 43.270 ;
      RECT 2.170 44.150 2.290 45.735 ;
      RECT 2.170 47.625 2.290 49.210 ;
      RECT 2.170 50.090 2.290 51.675 ;
      RECT 2.910 6.045 3.030 7.630 ;
      RECT 2.910 8.510 3.030 10.095 ;
      RECT 2.910 11.985 3.030 13.570 ;
      RECT 2.910 14.450 3.030 16.035 ;
      RECT 2.910 17.925 3.030 19.510 ;
      RECT 2.910 20.390 3.030 21.975 ;
      RECT 2.910 23.865 3.030 25.450 ;
      RECT 2.910 26.330 3.170 27.915 ;
      RECT 2.910 29.805 3.030 31.390 ;
      RECT 2.910 32.270 3.030 33.855 ;
      RECT 2.910 35.745 3.030 37.330 ;
      RECT 2.910 38.210 3.030 39.795 ;
      RECT 2.910 41.685 3.030 43.270 ;
      RECT 2.910 44.150 3.030 45.735 ;
      RECT 2.910 47.625 3.030 49.210 ;
      RECT 2.910 50.090 3.030 51.675 ;
      RECT 3.010 0.000 3.030 4.820 ;
      RECT 3.030 0.000 3.070 4.840 ;
      RECT 3.030 5.660 3.040 10.630 ;
      RECT 3.030 11.450 3.040 16.570 ;
      RECT 3.030 17.390 3.040 22.510 ;
      RECT 3.030 23.330 3.070 26.330 ;
      RECT 3.030 27.915 3.070 28.450 ;
      RECT 3.030 29.270 3.040 34.390 ;
      RECT 3.030 35.210 3.040 40.330 ;
      RECT 3.030 41.150 3.040 46.270 ;
      RECT 3.030 47.090 3.040 52.060 ;
      RECT 3.040 4.840 3.070 23.330 ;
      RECT 3.040 28.450 3.070 52.620 ;
      RECT 3.070 6.045 3.170 7.630 ;
      RECT 3.070 8.510 3.170 10.095 ;
      RECT 3.070 11.985 3.170 13.570 ;
      RECT 3.070 14.450 3.170 16.035 ;
      RECT 3.070 17.925 3.170 19.510 ;
      RECT 3.070 20.390 3.170 21.975 ;
      RECT 3.070 23.865 3.170 25.450 ;
      RECT 3.070 29.805 3.170 31.390 ;
      RECT 3.070 32.270 3.170 33.855 ;
      RECT 3.070 35.745 3.170 37.330 ;
      RECT 3.070 38.210 3.170 39.795 ;
      RECT 3.070 41.685 3.170 43.270 ;
      RECT 3.070 44.150 3.170 45.735 ;
      RECT 3.070 47.625 3.170 49.210 ;
      RECT 3.070 50.090 3.170 51.675 ;
    LAYER met3 ;
      RECT 0.000 0.000 3.760 52.620 ;
  END
END onarow_column8t_16

END LIBRARY
