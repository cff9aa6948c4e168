MACRO ixs_iso1_1_gr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_iso1_1_gr 0 0 ;
  SIZE 6.720 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 2.375 2.505 2.650 ;
        RECT 2.270 2.650 2.530 2.810 ;
        RECT 2.295 2.810 2.505 3.085 ;
    END
  END A
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 2.375 3.465 2.650 ;
        RECT 3.230 2.650 3.490 2.810 ;
        RECT 3.255 2.810 3.465 3.085 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.680 0.870 4.840 2.300 ;
        RECT 4.680 2.300 4.905 3.440 ;
        RECT 4.680 3.440 4.840 4.570 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 6.720 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 6.720 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 6.720 0.200 ;
        RECT 1.880 0.200 2.040 1.470 ;
        RECT 3.760 0.200 3.920 1.470 ;
    END
  END VSS
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.620 0.420 0.820 2.380 ;
        RECT 5.900 0.420 6.100 2.380 ;
    END
  END SUB
  OBS
    LAYER Metal1 ;
      RECT 4.190 2.650 4.450 2.810 ;
      RECT 2.800 0.870 2.960 3.280 ;
      RECT 4.240 2.810 4.400 3.280 ;
      RECT 1.880 3.280 4.400 3.440 ;
      RECT 1.880 3.440 2.040 4.570 ;
      RECT 2.800 3.630 2.960 4.570 ;
      RECT 3.760 3.630 3.920 4.265 ;
      RECT 3.735 4.265 3.945 4.555 ;
      RECT 3.760 4.555 3.920 4.570 ;
  END
END ixs_iso1_1_gr
