MACRO ixs_lsup_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lsup_4 0 0 ;
  SIZE 18.720 BY 10.080 ;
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
        RECT 7.840 5.620 8.000 6.920 ;
        RECT 9.760 5.620 9.920 6.920 ;
        RECT 11.680 5.620 11.840 6.920 ;
        RECT 13.600 5.620 13.760 6.920 ;
        RECT 15.520 5.620 15.680 6.920 ;
        RECT 17.440 5.620 17.600 6.920 ;
        RECT 7.815 6.920 17.600 7.080 ;
        RECT 7.815 7.080 8.025 7.900 ;
        RECT 7.815 7.900 13.760 8.060 ;
        RECT 7.840 8.060 8.000 9.620 ;
        RECT 9.760 8.060 9.920 9.620 ;
        RECT 11.680 8.060 11.840 9.620 ;
        RECT 13.600 8.060 13.760 9.620 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 18.720 0.200 ;
        RECT 1.120 0.200 1.280 1.560 ;
        RECT 3.040 0.200 3.200 1.560 ;
        RECT 0.000 9.880 18.720 10.280 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 9.240 18.720 9.660 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.120 3.890 1.280 4.840 ;
        RECT 3.040 3.890 3.200 4.840 ;
        RECT 0.000 4.840 18.720 5.240 ;
        RECT 1.120 5.240 1.280 6.560 ;
        RECT 3.040 5.240 3.200 6.560 ;
        RECT 4.960 5.240 5.120 6.560 ;
        RECT 6.880 5.240 7.040 6.560 ;
        RECT 8.800 5.240 8.960 6.560 ;
        RECT 10.720 5.240 10.880 6.560 ;
        RECT 12.640 5.240 12.800 6.560 ;
        RECT 14.560 5.240 14.720 6.560 ;
        RECT 16.480 5.240 16.640 6.560 ;
        RECT 18.360 5.240 18.520 6.560 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.620 0.360 2.020 ;
      RECT 2.080 0.620 2.240 2.020 ;
      RECT 3.960 0.620 4.120 2.020 ;
      RECT 0.200 2.020 4.120 2.180 ;
      RECT 0.200 2.180 0.360 3.280 ;
      RECT 5.415 3.215 5.625 3.280 ;
      RECT 0.200 3.280 5.625 3.440 ;
      RECT 5.415 3.440 5.625 3.505 ;
      RECT 0.200 3.440 0.360 4.490 ;
      RECT 2.080 3.440 2.240 4.490 ;
      RECT 3.960 3.440 4.120 4.490 ;
      RECT 5.390 7.270 5.650 7.430 ;
      RECT 5.415 7.430 5.625 7.705 ;
      RECT 6.350 8.220 6.610 8.580 ;
      RECT 0.200 5.620 0.360 6.920 ;
      RECT 2.080 5.620 2.240 6.920 ;
      RECT 4.000 5.620 4.160 6.920 ;
      RECT 0.200 6.920 4.160 7.080 ;
      RECT 4.000 7.080 4.160 7.900 ;
      RECT 4.000 7.900 4.200 8.060 ;
      RECT 4.040 8.060 4.200 8.255 ;
      RECT 3.975 8.255 4.200 8.545 ;
      RECT 4.040 8.545 4.200 9.620 ;
      RECT 4.920 9.040 5.080 9.305 ;
      RECT 4.895 9.305 5.105 9.595 ;
      RECT 4.920 9.595 5.080 9.620 ;
      RECT 5.920 5.620 6.080 7.900 ;
      RECT 5.920 7.900 6.120 8.060 ;
      RECT 5.960 8.060 6.120 8.320 ;
      RECT 4.430 8.320 6.120 8.480 ;
      RECT 5.960 8.480 6.120 9.620 ;
      RECT 6.880 9.040 7.040 9.305 ;
      RECT 6.855 9.305 7.065 9.595 ;
      RECT 6.880 9.595 7.040 9.620 ;
      RECT 8.800 9.040 8.960 9.305 ;
      RECT 8.775 9.305 8.985 9.595 ;
      RECT 8.800 9.595 8.960 9.620 ;
      RECT 10.720 9.040 10.880 9.305 ;
      RECT 10.695 9.305 10.905 9.595 ;
      RECT 10.720 9.595 10.880 9.620 ;
      RECT 12.640 9.040 12.800 9.305 ;
      RECT 12.615 9.305 12.825 9.595 ;
      RECT 12.640 9.595 12.800 9.620 ;
      RECT 14.520 9.040 14.680 9.305 ;
      RECT 14.495 9.305 14.705 9.595 ;
      RECT 14.520 9.595 14.680 9.620 ;
    LAYER Metal2 ;
      RECT 1.580 2.585 1.780 7.705 ;
      RECT 5.420 3.215 5.620 7.705 ;
      RECT 3.980 8.255 4.180 8.300 ;
      RECT 6.380 8.255 6.580 8.300 ;
      RECT 3.980 8.300 6.580 8.500 ;
      RECT 3.980 8.500 4.180 8.545 ;
      RECT 6.380 8.500 6.580 8.545 ;
  END
END ixs_lsup_4
