MACRO ixs_lsup_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lsup_1 0 0 ;
  SIZE 8.160 BY 10.080 ;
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
        RECT 5.920 5.620 6.080 6.920 ;
        RECT 7.800 5.620 7.960 6.920 ;
        RECT 5.895 6.920 7.960 7.080 ;
        RECT 5.895 7.080 6.105 8.060 ;
        RECT 5.920 8.060 6.080 9.620 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 8.160 0.200 ;
        RECT 1.120 0.200 1.280 1.560 ;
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
        RECT 1.120 3.890 1.280 4.840 ;
        RECT 0.000 4.840 8.160 5.240 ;
        RECT 1.120 5.240 1.280 6.560 ;
        RECT 3.040 5.240 3.200 6.560 ;
        RECT 4.960 5.240 5.120 6.560 ;
        RECT 6.880 5.240 7.040 6.560 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.620 0.360 2.020 ;
      RECT 2.040 0.620 2.200 2.020 ;
      RECT 0.200 2.020 2.200 2.180 ;
      RECT 0.200 2.180 0.360 3.280 ;
      RECT 3.495 3.215 3.705 3.280 ;
      RECT 0.200 3.280 3.705 3.440 ;
      RECT 3.495 3.440 3.705 3.505 ;
      RECT 0.200 3.440 0.360 4.490 ;
      RECT 2.040 3.440 2.200 4.490 ;
      RECT 3.470 7.270 3.730 7.430 ;
      RECT 3.495 7.430 3.705 7.705 ;
      RECT 4.430 8.220 4.690 8.580 ;
      RECT 0.200 5.620 0.360 6.920 ;
      RECT 2.080 5.620 2.240 6.920 ;
      RECT 0.200 6.920 2.240 7.080 ;
      RECT 2.080 7.080 2.240 7.900 ;
      RECT 2.080 7.900 2.280 8.060 ;
      RECT 2.120 8.060 2.280 8.255 ;
      RECT 2.055 8.255 2.280 8.545 ;
      RECT 2.120 8.545 2.280 9.620 ;
      RECT 3.000 9.040 3.160 9.305 ;
      RECT 2.975 9.305 3.185 9.595 ;
      RECT 3.000 9.595 3.160 9.620 ;
      RECT 4.000 5.620 4.160 7.900 ;
      RECT 4.000 7.900 4.200 8.060 ;
      RECT 4.040 8.060 4.200 8.320 ;
      RECT 2.510 8.320 4.200 8.480 ;
      RECT 4.040 8.480 4.200 9.620 ;
      RECT 4.960 9.040 5.120 9.305 ;
      RECT 4.935 9.305 5.145 9.595 ;
      RECT 4.960 9.595 5.120 9.620 ;
      RECT 6.840 9.040 7.000 9.305 ;
      RECT 6.815 9.305 7.025 9.595 ;
      RECT 6.840 9.595 7.000 9.620 ;
    LAYER Metal2 ;
      RECT 1.580 2.585 1.780 7.705 ;
      RECT 3.500 3.215 3.700 7.705 ;
      RECT 2.060 8.255 2.260 8.300 ;
      RECT 4.460 8.255 4.660 8.300 ;
      RECT 2.060 8.300 4.660 8.500 ;
      RECT 2.060 8.500 2.260 8.545 ;
      RECT 4.460 8.500 4.660 8.545 ;
  END
END ixs_lsup_1
