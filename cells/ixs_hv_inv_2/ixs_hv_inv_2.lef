MACRO ixs_hv_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_inv_2 0 0 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.120 0.580 1.280 1.880 ;
        RECT 1.095 1.880 1.305 3.020 ;
        RECT 1.120 3.020 1.280 4.580 ;
    END
  END Y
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
        RECT 0.200 0.200 0.360 1.520 ;
        RECT 2.040 0.200 2.200 1.520 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 4.000 0.360 4.265 ;
      RECT 0.175 4.265 0.385 4.555 ;
      RECT 0.200 4.555 0.360 4.580 ;
      RECT 2.040 4.000 2.200 4.265 ;
      RECT 2.015 4.265 2.225 4.555 ;
      RECT 2.040 4.555 2.200 4.580 ;
  END
END ixs_hv_inv_2
