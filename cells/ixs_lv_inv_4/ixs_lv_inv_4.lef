MACRO ixs_lv_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_inv_4 0 0 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.120 0.550 1.280 1.600 ;
        RECT 3.040 0.550 3.200 1.600 ;
        RECT 1.095 1.600 3.200 1.760 ;
        RECT 1.095 1.760 1.305 2.860 ;
        RECT 1.095 2.860 3.200 3.020 ;
        RECT 1.120 3.020 1.280 4.420 ;
        RECT 3.040 3.020 3.200 4.420 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 3.480 0.360 4.840 ;
        RECT 2.080 3.480 2.240 4.840 ;
        RECT 3.960 3.480 4.120 4.840 ;
        RECT 0.000 4.840 4.320 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 4.320 0.200 ;
        RECT 0.200 0.200 0.360 1.150 ;
        RECT 2.080 0.200 2.240 1.150 ;
        RECT 3.960 0.200 4.120 1.150 ;
    END
  END VSS
  OBS
  END
END ixs_lv_inv_4
