MACRO ixs_lv_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_inv_1 0 0 ;
  SIZE 1.440 BY 5.040 ;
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
        RECT 1.080 0.550 1.240 1.600 ;
        RECT 1.080 1.600 1.305 3.020 ;
        RECT 1.080 3.020 1.240 4.420 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 3.480 0.360 4.840 ;
        RECT 0.000 4.840 1.440 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 1.440 0.200 ;
        RECT 0.200 0.200 0.360 1.150 ;
    END
  END VSS
  OBS
  END
END ixs_lv_inv_1
