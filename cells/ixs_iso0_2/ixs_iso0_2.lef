MACRO ixs_iso0_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_iso0_2 0 0 ;
  SIZE 7.200 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.535 1.955 2.745 2.230 ;
        RECT 2.510 2.230 2.770 2.390 ;
        RECT 2.535 2.390 2.745 2.665 ;
    END
  END A
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.955 0.825 2.230 ;
        RECT 0.590 2.230 0.850 2.390 ;
        RECT 0.615 2.390 0.825 2.665 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.920 0.580 6.080 1.880 ;
        RECT 5.895 1.880 6.105 3.020 ;
        RECT 5.920 3.020 6.080 4.580 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 7.200 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 7.200 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 7.200 0.200 ;
        RECT 1.120 0.200 1.280 1.520 ;
        RECT 4.960 0.200 5.120 1.520 ;
        RECT 6.840 0.200 7.000 1.520 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.080 0.580 2.240 1.520 ;
      RECT 4.000 0.580 4.160 1.520 ;
      RECT 4.430 2.230 4.690 2.390 ;
      RECT 4.480 2.390 4.640 3.215 ;
      RECT 4.455 3.215 4.665 3.505 ;
      RECT 1.550 2.230 1.810 2.390 ;
      RECT 0.200 0.580 0.360 2.860 ;
      RECT 1.600 2.390 1.760 2.860 ;
      RECT 0.200 2.860 1.760 3.020 ;
      RECT 1.600 3.020 1.760 3.215 ;
      RECT 1.575 3.215 1.785 3.505 ;
      RECT 0.200 3.020 0.360 4.580 ;
      RECT 1.120 4.000 1.280 4.265 ;
      RECT 1.095 4.265 1.305 4.555 ;
      RECT 1.120 4.555 1.280 4.580 ;
      RECT 3.040 4.000 3.200 4.265 ;
      RECT 3.015 4.265 3.225 4.555 ;
      RECT 3.040 4.555 3.200 4.580 ;
      RECT 3.040 0.580 3.200 1.880 ;
      RECT 3.040 1.880 5.600 2.040 ;
      RECT 5.440 2.040 5.600 2.230 ;
      RECT 5.390 2.230 5.650 2.390 ;
      RECT 3.040 2.040 3.200 2.860 ;
      RECT 2.080 2.860 4.160 3.020 ;
      RECT 2.080 3.020 2.240 4.580 ;
      RECT 4.000 3.020 4.160 4.580 ;
      RECT 4.960 4.000 5.120 4.265 ;
      RECT 4.935 4.265 5.145 4.555 ;
      RECT 4.960 4.555 5.120 4.580 ;
      RECT 6.840 4.000 7.000 4.265 ;
      RECT 6.815 4.265 7.025 4.555 ;
      RECT 6.840 4.555 7.000 4.580 ;
    LAYER Metal2 ;
      RECT 1.535 3.260 4.705 3.460 ;
  END
END ixs_iso0_2
