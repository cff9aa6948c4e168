MACRO ixs_lv_decap_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_decap_8 0 0 ;
  SIZE 3.840 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 1.540 0.850 1.700 ;
        RECT 2.510 1.540 2.770 1.700 ;
        RECT 0.640 1.700 0.800 4.840 ;
        RECT 1.160 3.480 1.320 4.840 ;
        RECT 2.040 3.480 2.200 4.840 ;
        RECT 2.560 1.700 2.720 4.840 ;
        RECT 0.000 4.840 3.840 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 3.840 0.200 ;
        RECT 0.200 0.200 0.360 1.150 ;
        RECT 1.080 0.200 1.240 1.150 ;
        RECT 2.120 0.200 2.280 1.150 ;
        RECT 3.000 0.200 3.160 1.150 ;
        RECT 1.600 0.200 1.760 2.920 ;
        RECT 1.550 2.920 1.810 3.080 ;
    END
  END VSS
  OBS
  END
END ixs_lv_decap_8
