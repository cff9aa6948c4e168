MACRO ixs_iso1_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_iso1_2 0 0 ;
  SIZE 4.320 BY 5.040 ;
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
        RECT 1.575 1.955 1.785 2.230 ;
        RECT 1.550 2.230 1.810 2.390 ;
        RECT 1.575 2.390 1.785 2.665 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.040 0.580 3.200 1.880 ;
        RECT 3.015 1.880 3.225 3.020 ;
        RECT 3.040 3.020 3.200 4.580 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 4.320 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 4.320 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 4.320 0.200 ;
        RECT 0.200 0.200 0.360 1.520 ;
        RECT 2.080 0.200 2.240 1.520 ;
        RECT 3.960 0.200 4.120 1.520 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.510 2.230 2.770 2.390 ;
      RECT 1.120 0.580 1.280 2.860 ;
      RECT 2.560 2.390 2.720 2.860 ;
      RECT 0.200 2.860 2.720 3.020 ;
      RECT 0.200 3.020 0.360 4.580 ;
      RECT 1.120 4.000 1.280 4.580 ;
      RECT 2.080 4.000 2.240 4.265 ;
      RECT 2.055 4.265 2.265 4.555 ;
      RECT 2.080 4.555 2.240 4.580 ;
      RECT 3.960 4.000 4.120 4.265 ;
      RECT 3.935 4.265 4.145 4.555 ;
      RECT 3.960 4.555 4.120 4.580 ;
  END
END ixs_iso1_2
