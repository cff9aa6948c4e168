MACRO ixs_iso1_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_iso1_4 0 0 ;
  SIZE 8.640 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.955 0.825 2.230 ;
        RECT 0.590 2.230 0.850 2.390 ;
        RECT 0.615 2.390 0.825 2.665 ;
    END
  END A
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.495 1.955 3.705 2.230 ;
        RECT 3.470 2.230 3.730 2.390 ;
        RECT 3.495 2.390 3.705 2.665 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.440 0.580 5.600 1.880 ;
        RECT 7.360 0.580 7.520 1.880 ;
        RECT 5.415 1.880 7.520 2.040 ;
        RECT 5.415 2.040 5.625 2.860 ;
        RECT 5.415 2.860 7.520 3.020 ;
        RECT 5.440 3.020 5.600 4.580 ;
        RECT 7.360 3.020 7.520 4.580 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 8.640 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 8.640 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 8.640 0.200 ;
        RECT 0.200 0.200 0.360 1.520 ;
        RECT 2.080 0.200 2.240 1.520 ;
        RECT 3.960 0.200 4.120 1.520 ;
        RECT 4.520 0.200 4.680 1.520 ;
        RECT 6.400 0.200 6.560 1.520 ;
        RECT 8.280 0.200 8.440 1.520 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 3.215 0.385 3.505 ;
      RECT 0.200 3.505 0.360 4.580 ;
      RECT 1.120 0.580 1.280 1.880 ;
      RECT 3.040 0.580 3.200 1.880 ;
      RECT 1.120 1.880 3.200 2.040 ;
      RECT 4.910 2.230 5.170 2.390 ;
      RECT 1.120 2.040 1.280 2.860 ;
      RECT 4.960 2.390 5.120 2.860 ;
      RECT 1.120 2.860 5.120 3.020 ;
      RECT 1.120 3.020 1.280 4.580 ;
      RECT 2.055 3.215 2.265 3.505 ;
      RECT 2.080 3.505 2.240 4.580 ;
      RECT 3.040 4.000 3.200 4.265 ;
      RECT 3.015 4.265 3.225 4.555 ;
      RECT 3.040 4.555 3.200 4.580 ;
      RECT 3.935 3.215 4.145 3.505 ;
      RECT 3.960 3.505 4.120 4.580 ;
      RECT 4.520 4.000 4.680 4.265 ;
      RECT 4.495 4.265 4.705 4.555 ;
      RECT 4.520 4.555 4.680 4.580 ;
      RECT 6.400 4.000 6.560 4.265 ;
      RECT 6.375 4.265 6.585 4.555 ;
      RECT 6.400 4.555 6.560 4.580 ;
      RECT 8.280 4.000 8.440 4.265 ;
      RECT 8.255 4.265 8.465 4.555 ;
      RECT 8.280 4.555 8.440 4.580 ;
    LAYER Metal2 ;
      RECT 0.135 3.260 4.185 3.460 ;
  END
END ixs_iso1_4
