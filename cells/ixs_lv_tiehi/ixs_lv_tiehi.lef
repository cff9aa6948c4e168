MACRO ixs_lv_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_tiehi 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 1.540 2.265 1.700 ;
        RECT 2.040 1.700 2.265 4.420 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.160 3.480 1.320 4.840 ;
        RECT 0.000 4.840 2.400 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 2.400 0.200 ;
        RECT 1.080 0.200 1.240 1.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.550 0.360 2.230 ;
      RECT 0.200 2.230 1.760 2.390 ;
      RECT 1.600 2.390 1.760 2.920 ;
      RECT 1.550 2.920 1.810 3.080 ;
  END
END ixs_lv_tiehi
