MACRO ixs_hv_decap_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_decap_8 0 0 ;
  SIZE 3.840 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 3.840 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 3.840 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 3.840 0.200 ;
        RECT 0.200 0.200 0.360 1.520 ;
        RECT 1.080 0.200 1.240 1.520 ;
        RECT 2.120 0.200 2.280 1.520 ;
        RECT 3.000 0.200 3.160 1.520 ;
        RECT 1.600 0.200 1.760 2.920 ;
        RECT 1.550 2.920 1.810 3.080 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.590 1.920 0.850 2.080 ;
      RECT 0.640 2.080 0.800 4.265 ;
      RECT 0.615 4.265 0.825 4.555 ;
      RECT 2.510 1.920 2.770 2.080 ;
      RECT 2.560 2.080 2.720 4.265 ;
      RECT 2.535 4.265 2.745 4.555 ;
      RECT 1.160 4.000 1.320 4.265 ;
      RECT 1.135 4.265 1.345 4.555 ;
      RECT 1.160 4.555 1.320 4.580 ;
      RECT 2.040 4.000 2.200 4.265 ;
      RECT 2.015 4.265 2.225 4.555 ;
      RECT 2.040 4.555 2.200 4.580 ;
  END
END ixs_hv_decap_8
