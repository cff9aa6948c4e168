MACRO ixs_iso0_1_gr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_iso0_1_gr 0 0 ;
  SIZE 8.160 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 2.375 4.425 2.650 ;
        RECT 4.190 2.650 4.450 2.810 ;
        RECT 4.215 2.810 4.425 3.085 ;
    END
  END A
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 2.375 2.505 2.650 ;
        RECT 2.270 2.650 2.530 2.810 ;
        RECT 2.295 2.810 2.505 3.085 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.120 0.870 6.280 2.300 ;
        RECT 6.120 2.300 6.345 3.440 ;
        RECT 6.120 3.440 6.280 4.570 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 8.160 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 8.160 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 8.160 0.200 ;
        RECT 2.800 0.200 2.960 1.470 ;
        RECT 5.240 0.200 5.400 1.470 ;
    END
  END VSS
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.620 0.420 0.820 2.380 ;
        RECT 7.340 0.420 7.540 2.380 ;
    END
  END SUB
  OBS
    LAYER Metal1 ;
      RECT 3.760 0.870 3.920 1.470 ;
      RECT 3.230 2.650 3.490 2.810 ;
      RECT 1.880 0.870 2.040 3.280 ;
      RECT 3.280 2.810 3.440 3.280 ;
      RECT 1.880 3.280 3.440 3.440 ;
      RECT 1.880 3.440 2.040 4.570 ;
      RECT 2.800 3.630 2.960 4.265 ;
      RECT 2.775 4.265 2.985 4.555 ;
      RECT 2.800 4.555 2.960 4.570 ;
      RECT 4.680 0.870 4.840 2.650 ;
      RECT 4.680 2.650 5.890 2.810 ;
      RECT 4.680 2.810 4.840 3.280 ;
      RECT 3.760 3.280 4.840 3.440 ;
      RECT 3.760 3.440 3.920 4.570 ;
      RECT 4.680 3.630 4.840 4.265 ;
      RECT 4.655 4.265 4.865 4.555 ;
      RECT 4.680 4.555 4.840 4.570 ;
      RECT 5.240 3.630 5.400 4.265 ;
      RECT 5.215 4.265 5.425 4.555 ;
      RECT 5.240 4.555 5.400 4.570 ;
  END
END ixs_iso0_1_gr
