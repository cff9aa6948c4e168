MACRO ixs_lsup_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lsup_2 0 0 ;
  SIZE 12.000 BY 10.080 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 2.375 0.825 2.650 ;
        RECT 1.575 2.585 1.785 2.650 ;
        RECT 0.590 2.650 1.785 2.810 ;
        RECT 1.575 2.810 1.785 2.875 ;
        RECT 0.615 2.810 0.825 3.085 ;
        RECT 1.550 7.270 1.810 7.430 ;
        RECT 1.575 7.430 1.785 7.705 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.880 5.620 7.040 6.920 ;
        RECT 8.800 5.620 8.960 6.920 ;
        RECT 10.720 5.620 10.880 6.920 ;
        RECT 6.855 6.920 10.880 7.080 ;
        RECT 6.855 7.080 7.065 7.900 ;
        RECT 6.855 7.900 8.960 8.060 ;
        RECT 6.880 8.060 7.040 9.620 ;
        RECT 8.800 8.060 8.960 9.620 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 12.000 0.200 ;
        RECT 1.120 0.200 1.280 1.560 ;
        RECT 3.000 0.200 3.160 1.560 ;
        RECT 0.000 9.880 12.000 10.280 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 9.240 12.000 9.660 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.120 3.890 1.280 4.840 ;
        RECT 3.000 3.890 3.160 4.840 ;
        RECT 0.000 4.840 12.000 5.240 ;
        RECT 0.200 5.240 0.360 6.560 ;
        RECT 2.080 5.240 2.240 6.560 ;
        RECT 4.000 5.240 4.160 6.560 ;
        RECT 5.920 5.240 6.080 6.560 ;
        RECT 7.840 5.240 8.000 6.560 ;
        RECT 9.760 5.240 9.920 6.560 ;
        RECT 11.640 5.240 11.800 6.560 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.620 0.360 2.020 ;
      RECT 2.080 0.620 2.240 2.020 ;
      RECT 0.200 2.020 2.240 2.180 ;
      RECT 0.200 2.180 0.360 3.280 ;
      RECT 4.455 3.215 4.665 3.280 ;
      RECT 0.200 3.280 4.665 3.440 ;
      RECT 4.455 3.440 4.665 3.505 ;
      RECT 0.200 3.440 0.360 4.490 ;
      RECT 2.080 3.440 2.240 4.490 ;
      RECT 4.430 7.270 4.690 7.430 ;
      RECT 4.455 7.430 4.665 7.705 ;
      RECT 5.390 8.220 5.650 8.580 ;
      RECT 1.120 5.620 1.280 6.920 ;
      RECT 3.040 5.620 3.200 6.920 ;
      RECT 1.120 6.920 3.200 7.080 ;
      RECT 3.040 7.080 3.200 7.900 ;
      RECT 3.040 7.900 3.240 8.060 ;
      RECT 3.080 8.060 3.240 8.255 ;
      RECT 3.015 8.255 3.240 8.545 ;
      RECT 3.080 8.545 3.240 9.620 ;
      RECT 3.960 9.040 4.120 9.305 ;
      RECT 3.935 9.305 4.145 9.595 ;
      RECT 3.960 9.595 4.120 9.620 ;
      RECT 4.960 5.620 5.120 7.900 ;
      RECT 4.960 7.900 5.160 8.060 ;
      RECT 5.000 8.060 5.160 8.320 ;
      RECT 3.470 8.320 5.160 8.480 ;
      RECT 5.000 8.480 5.160 9.620 ;
      RECT 5.920 9.040 6.080 9.305 ;
      RECT 5.895 9.305 6.105 9.595 ;
      RECT 5.920 9.595 6.080 9.620 ;
      RECT 7.840 9.040 8.000 9.305 ;
      RECT 7.815 9.305 8.025 9.595 ;
      RECT 7.840 9.595 8.000 9.620 ;
      RECT 9.720 9.040 9.880 9.305 ;
      RECT 9.695 9.305 9.905 9.595 ;
      RECT 9.720 9.595 9.880 9.620 ;
    LAYER Metal2 ;
      RECT 1.580 2.585 1.780 7.705 ;
      RECT 4.460 3.215 4.660 7.705 ;
      RECT 3.020 8.255 3.220 8.300 ;
      RECT 5.420 8.255 5.620 8.300 ;
      RECT 3.020 8.300 5.620 8.500 ;
      RECT 3.020 8.500 3.220 8.545 ;
      RECT 5.420 8.500 5.620 8.545 ;
  END
END ixs_lsup_2
