MACRO ixs_lsup_1_gr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lsup_1_gr 0 0 ;
  SIZE 8.160 BY 10.080 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 2.375 2.505 2.650 ;
        RECT 2.270 2.650 2.530 2.810 ;
        RECT 2.295 2.810 2.505 3.085 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.270 6.705 2.530 7.055 ;
        RECT 6.120 5.910 6.280 7.340 ;
        RECT 6.120 7.340 6.345 8.480 ;
        RECT 6.120 8.480 6.280 8.675 ;
        RECT 6.095 8.675 6.305 8.965 ;
        RECT 6.120 8.965 6.280 9.610 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 8.160 0.200 ;
        RECT 2.800 0.200 2.960 1.450 ;
        RECT 0.000 9.880 8.160 10.280 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 9.240 8.160 9.660 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.800 3.910 2.960 4.840 ;
        RECT 0.000 4.840 8.160 5.240 ;
        RECT 3.760 5.240 3.920 6.510 ;
        RECT 5.240 5.240 5.400 6.510 ;
    END
  END VSS
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.620 3.000 0.820 4.620 ;
        RECT 7.340 3.000 7.540 4.620 ;
        RECT 0.620 5.460 0.820 7.420 ;
        RECT 7.340 5.460 7.540 7.420 ;
    END
  END SUB
  OBS
    LAYER Metal1 ;
      RECT 3.255 2.585 3.465 2.650 ;
      RECT 3.230 2.650 3.490 2.810 ;
      RECT 3.255 2.810 3.465 2.875 ;
      RECT 1.880 0.510 2.040 3.280 ;
      RECT 3.280 2.875 3.440 3.280 ;
      RECT 1.880 3.280 3.440 3.440 ;
      RECT 1.880 3.440 2.040 4.510 ;
      RECT 3.720 0.510 3.880 2.020 ;
      RECT 4.215 1.955 4.425 2.020 ;
      RECT 3.720 2.020 4.425 2.180 ;
      RECT 4.215 2.180 4.425 2.245 ;
      RECT 3.720 2.180 3.880 4.510 ;
      RECT 2.800 5.910 2.960 6.510 ;
      RECT 3.230 6.705 3.490 7.055 ;
      RECT 4.190 6.705 4.450 7.055 ;
      RECT 1.880 5.910 2.040 8.320 ;
      RECT 1.880 8.320 2.530 8.480 ;
      RECT 1.880 8.480 2.040 9.610 ;
      RECT 2.800 8.670 2.960 9.305 ;
      RECT 2.775 9.305 2.985 9.595 ;
      RECT 2.800 9.595 2.960 9.610 ;
      RECT 4.680 5.910 4.840 7.900 ;
      RECT 5.630 7.690 5.890 7.900 ;
      RECT 3.760 7.900 5.890 8.060 ;
      RECT 3.760 8.060 3.920 9.610 ;
      RECT 4.680 8.670 4.840 9.305 ;
      RECT 4.655 9.305 4.865 9.595 ;
      RECT 4.680 9.595 4.840 9.610 ;
      RECT 5.240 8.670 5.400 9.305 ;
      RECT 5.215 9.305 5.425 9.595 ;
      RECT 5.240 9.595 5.400 9.610 ;
    LAYER Metal2 ;
      RECT 3.215 2.630 3.505 2.830 ;
      RECT 3.260 2.830 3.460 7.025 ;
      RECT 4.175 2.000 4.465 2.200 ;
      RECT 4.220 2.200 4.420 7.025 ;
      RECT 2.300 6.735 2.500 8.720 ;
      RECT 2.300 8.720 6.345 8.920 ;
  END
END ixs_lsup_1_gr
