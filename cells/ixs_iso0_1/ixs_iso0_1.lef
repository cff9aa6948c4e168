MACRO ixs_iso0_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_iso0_1 0 0 ;
  SIZE 4.800 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.535 1.955 2.745 2.230 ;
        RECT 2.510 2.230 2.770 2.390 ;
        RECT 2.535 2.390 2.745 2.665 ;
    END
  END A
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.955 0.825 2.230 ;
        RECT 0.590 2.230 0.850 2.390 ;
        RECT 0.615 2.390 0.825 2.665 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.440 0.580 4.600 1.880 ;
        RECT 4.440 1.880 4.665 3.020 ;
        RECT 4.440 3.020 4.600 4.580 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 4.800 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 4.800 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 4.800 0.200 ;
        RECT 1.120 0.200 1.280 1.520 ;
        RECT 3.560 0.200 3.720 1.520 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.080 0.580 2.240 1.520 ;
      RECT 1.550 2.230 1.810 2.390 ;
      RECT 0.200 0.580 0.360 2.860 ;
      RECT 1.600 2.390 1.760 2.860 ;
      RECT 0.200 2.860 1.760 3.020 ;
      RECT 0.200 3.020 0.360 4.580 ;
      RECT 1.120 4.000 1.280 4.265 ;
      RECT 1.095 4.265 1.305 4.555 ;
      RECT 1.120 4.555 1.280 4.580 ;
      RECT 3.000 0.580 3.160 2.230 ;
      RECT 3.000 2.230 4.210 2.390 ;
      RECT 3.000 2.390 3.160 2.860 ;
      RECT 2.080 2.860 3.160 3.020 ;
      RECT 2.080 3.020 2.240 4.580 ;
      RECT 3.000 4.000 3.160 4.265 ;
      RECT 2.975 4.265 3.185 4.555 ;
      RECT 3.000 4.555 3.160 4.580 ;
      RECT 3.560 4.000 3.720 4.265 ;
      RECT 3.535 4.265 3.745 4.555 ;
      RECT 3.560 4.555 3.720 4.580 ;
  END
END ixs_iso0_1
