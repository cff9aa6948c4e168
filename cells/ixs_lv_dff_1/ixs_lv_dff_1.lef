MACRO ixs_lv_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_dff_1 0 0 ;
  SIZE 10.560 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.600 0.550 2.760 1.955 ;
        RECT 2.535 1.955 2.760 2.665 ;
        RECT 2.600 2.665 2.760 4.420 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.955 0.825 2.230 ;
        RECT 0.590 2.230 0.850 2.390 ;
        RECT 0.615 2.390 0.825 2.665 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.200 0.550 10.360 1.955 ;
        RECT 10.200 1.955 10.425 2.620 ;
        RECT 7.790 2.620 10.425 2.665 ;
        RECT 7.790 2.665 10.360 2.780 ;
        RECT 10.200 2.780 10.360 4.420 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.120 3.480 1.280 4.840 ;
        RECT 5.440 3.480 5.600 4.840 ;
        RECT 9.280 3.480 9.440 4.840 ;
        RECT 0.000 4.840 10.560 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 10.560 0.200 ;
        RECT 1.120 0.200 1.280 1.150 ;
        RECT 5.440 0.200 5.600 1.150 ;
        RECT 9.280 0.200 9.440 1.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.480 0.550 4.640 1.150 ;
      RECT 8.320 0.550 8.480 1.150 ;
      RECT 4.895 0.775 5.185 1.105 ;
      RECT 4.960 1.105 5.120 1.470 ;
      RECT 4.910 1.470 5.170 1.630 ;
      RECT 6.815 0.775 7.105 1.105 ;
      RECT 6.880 1.105 7.040 1.470 ;
      RECT 6.830 1.470 7.090 1.630 ;
      RECT 1.535 1.325 1.825 1.655 ;
      RECT 2.975 1.325 3.265 1.655 ;
      RECT 8.735 1.325 9.025 1.655 ;
      RECT 2.975 2.975 3.265 3.305 ;
      RECT 8.735 2.975 9.025 3.305 ;
      RECT 4.910 3.000 5.170 3.160 ;
      RECT 4.960 3.160 5.120 3.495 ;
      RECT 4.895 3.495 5.185 3.825 ;
      RECT 6.830 3.000 7.090 3.160 ;
      RECT 6.880 3.160 7.040 3.495 ;
      RECT 6.815 3.495 7.105 3.825 ;
      RECT 0.200 0.550 0.360 1.405 ;
      RECT 0.175 1.405 0.385 1.695 ;
      RECT 0.200 1.695 0.360 3.455 ;
      RECT 0.175 3.455 0.385 3.745 ;
      RECT 0.200 3.745 0.360 4.420 ;
      RECT 2.040 0.550 2.200 0.855 ;
      RECT 2.015 0.855 2.225 1.145 ;
      RECT 2.040 1.145 2.200 2.935 ;
      RECT 2.015 2.935 2.225 3.225 ;
      RECT 2.040 3.225 2.200 4.420 ;
      RECT 3.520 0.550 3.680 2.230 ;
      RECT 3.520 2.230 6.130 2.390 ;
      RECT 3.520 2.390 3.680 4.420 ;
      RECT 4.480 3.480 4.640 4.420 ;
      RECT 6.400 0.550 6.560 2.620 ;
      RECT 3.950 2.620 6.560 2.780 ;
      RECT 6.400 2.780 6.560 4.420 ;
      RECT 7.360 0.550 7.520 2.230 ;
      RECT 7.360 2.230 9.970 2.390 ;
      RECT 7.360 2.390 7.520 4.420 ;
      RECT 8.320 3.480 8.480 4.420 ;
    LAYER Metal2 ;
      RECT 1.975 0.900 7.105 1.100 ;
      RECT 0.135 1.450 9.025 1.650 ;
      RECT 1.975 2.980 9.025 3.180 ;
      RECT 0.135 3.500 7.105 3.700 ;
  END
END ixs_lv_dff_1
