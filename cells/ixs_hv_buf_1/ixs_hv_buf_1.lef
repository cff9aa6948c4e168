MACRO ixs_hv_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_buf_1 0 0 ;
  SIZE 2.400 BY 5.040 ;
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
        RECT 2.040 0.580 2.200 1.880 ;
        RECT 2.040 1.880 2.265 3.020 ;
        RECT 2.040 3.020 2.200 4.580 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 2.400 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 2.400 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 2.400 0.200 ;
        RECT 1.120 0.200 1.280 1.520 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.550 2.230 1.810 2.390 ;
      RECT 0.200 0.580 0.360 2.860 ;
      RECT 1.600 2.390 1.760 2.860 ;
      RECT 0.200 2.860 1.760 3.020 ;
      RECT 0.200 3.020 0.360 4.580 ;
      RECT 1.120 4.000 1.280 4.265 ;
      RECT 1.095 4.265 1.305 4.555 ;
      RECT 1.120 4.555 1.280 4.580 ;
  END
END ixs_hv_buf_1
