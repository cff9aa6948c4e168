MACRO ixs_lv_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_buf_4 0 0 ;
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
        RECT 3.040 0.550 3.200 1.600 ;
        RECT 4.960 0.550 5.120 1.600 ;
        RECT 3.015 1.600 5.120 1.760 ;
        RECT 3.015 1.760 3.225 2.860 ;
        RECT 3.015 2.860 5.120 3.020 ;
        RECT 3.040 3.020 3.200 4.420 ;
        RECT 4.960 3.020 5.120 4.420 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 3.480 0.360 4.840 ;
        RECT 2.080 3.480 2.240 4.840 ;
        RECT 4.000 3.480 4.160 4.840 ;
        RECT 5.880 3.480 6.040 4.840 ;
        RECT 0.000 4.840 6.240 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 6.240 0.200 ;
        RECT 0.200 0.200 0.360 1.150 ;
        RECT 2.080 0.200 2.240 1.150 ;
        RECT 4.000 0.200 4.160 1.150 ;
        RECT 5.880 0.200 6.040 1.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.510 2.230 2.770 2.390 ;
      RECT 1.120 0.550 1.280 2.860 ;
      RECT 2.560 2.390 2.720 2.860 ;
      RECT 1.120 2.860 2.720 3.020 ;
      RECT 1.120 3.020 1.280 4.420 ;
  END
END ixs_lv_buf_4
