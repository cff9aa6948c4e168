MACRO ixs_lsdn_1_gr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lsdn_1_gr 0 0 ;
  SIZE 9.600 BY 5.040 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.640 0.870 6.800 1.115 ;
        RECT 6.615 1.115 6.825 1.405 ;
        RECT 6.640 1.405 6.800 1.470 ;
        RECT 4.280 0.870 4.440 1.115 ;
        RECT 4.255 1.115 4.465 1.405 ;
        RECT 4.280 1.405 4.440 2.300 ;
        RECT 4.215 2.300 4.440 3.440 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 7.070 2.650 7.330 2.810 ;
        RECT 5.720 0.870 5.880 4.840 ;
        RECT 7.120 2.810 7.280 4.840 ;
        RECT 0.000 4.840 9.600 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 9.600 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 9.600 0.200 ;
        RECT 2.800 0.200 2.960 1.470 ;
        RECT 5.160 0.200 5.320 1.470 ;
    END
  END VSS
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.620 0.420 0.820 2.380 ;
        RECT 8.780 0.420 8.980 2.380 ;
    END
  END SUB
  OBS
    LAYER Metal1 ;
      RECT 6.110 2.650 6.370 2.810 ;
      RECT 6.160 2.810 6.320 3.635 ;
      RECT 6.135 3.635 6.345 3.925 ;
      RECT 7.560 0.870 7.720 3.635 ;
      RECT 7.535 3.635 7.745 3.925 ;
      RECT 3.230 2.650 3.490 2.810 ;
      RECT 1.880 0.870 2.040 3.280 ;
      RECT 3.280 2.810 3.440 3.280 ;
      RECT 1.880 3.280 3.440 3.440 ;
      RECT 1.880 3.440 2.040 4.570 ;
      RECT 2.800 3.630 2.960 4.265 ;
      RECT 2.775 4.265 2.985 4.555 ;
      RECT 2.800 4.555 2.960 4.570 ;
      RECT 3.720 0.870 3.880 3.635 ;
      RECT 3.695 3.635 3.905 3.925 ;
      RECT 3.720 3.925 3.880 4.570 ;
    LAYER Metal2 ;
      RECT 4.215 1.160 6.865 1.360 ;
      RECT 3.655 3.680 7.785 3.880 ;
  END
END ixs_lsdn_1_gr
