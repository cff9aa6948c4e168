MACRO ixs_hv_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_tielo 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.580 0.360 2.440 ;
        RECT 0.135 2.440 1.760 2.600 ;
        RECT 1.600 2.600 1.760 2.920 ;
        RECT 1.550 2.920 1.810 3.080 ;
    END
  END LO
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
        RECT 1.080 0.200 1.240 1.520 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.160 4.000 1.320 4.265 ;
      RECT 1.135 4.265 1.345 4.555 ;
      RECT 1.160 4.555 1.320 4.580 ;
      RECT 0.590 1.920 2.200 2.080 ;
      RECT 2.040 2.080 2.200 4.580 ;
  END
END ixs_hv_tielo
