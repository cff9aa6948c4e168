MACRO ixs_lv_decap_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_decap_4 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 1.540 0.850 1.700 ;
        RECT 0.640 1.700 0.800 4.840 ;
        RECT 0.000 4.840 1.920 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 1.920 0.200 ;
        RECT 0.200 0.200 0.360 1.150 ;
        RECT 1.080 0.200 1.240 1.150 ;
    END
  END VSS
  OBS
  END
END ixs_lv_decap_4
