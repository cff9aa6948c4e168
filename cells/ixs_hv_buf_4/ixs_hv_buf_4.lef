MACRO ixs_hv_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_buf_4 0 0 ;
  SIZE 6.240 BY 5.040 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.040 0.580 3.200 1.880 ;
        RECT 4.960 0.580 5.120 1.880 ;
        RECT 3.015 1.880 5.120 2.040 ;
        RECT 3.015 2.040 3.225 2.860 ;
        RECT 3.015 2.860 5.120 3.020 ;
        RECT 3.040 3.020 3.200 4.580 ;
        RECT 4.960 3.020 5.120 4.580 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 6.240 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 6.240 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 6.240 0.200 ;
        RECT 0.200 0.200 0.360 1.520 ;
        RECT 2.080 0.200 2.240 1.520 ;
        RECT 4.000 0.200 4.160 1.520 ;
        RECT 5.880 0.200 6.040 1.520 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 4.000 0.360 4.265 ;
      RECT 0.175 4.265 0.385 4.555 ;
      RECT 0.200 4.555 0.360 4.580 ;
      RECT 2.510 2.230 2.770 2.390 ;
      RECT 1.120 0.580 1.280 2.860 ;
      RECT 2.560 2.390 2.720 2.860 ;
      RECT 1.120 2.860 2.720 3.020 ;
      RECT 1.120 3.020 1.280 4.580 ;
      RECT 2.080 4.000 2.240 4.265 ;
      RECT 2.055 4.265 2.265 4.555 ;
      RECT 2.080 4.555 2.240 4.580 ;
      RECT 4.000 4.000 4.160 4.265 ;
      RECT 3.975 4.265 4.185 4.555 ;
      RECT 4.000 4.555 4.160 4.580 ;
      RECT 5.880 4.000 6.040 4.265 ;
      RECT 5.855 4.265 6.065 4.555 ;
      RECT 5.880 4.555 6.040 4.580 ;
  END
END ixs_hv_buf_4
