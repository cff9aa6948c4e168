MACRO ixs_hv_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_dff_1 0 0 ;
  SIZE 10.560 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.600 0.580 2.760 2.375 ;
        RECT 2.535 2.375 2.760 3.085 ;
        RECT 2.600 3.085 2.760 4.580 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 2.375 0.825 2.440 ;
        RECT 0.590 2.440 0.850 2.600 ;
        RECT 0.615 2.600 0.825 3.085 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.200 0.580 10.360 2.375 ;
        RECT 10.200 2.375 10.425 2.860 ;
        RECT 7.790 2.860 10.425 3.020 ;
        RECT 10.200 3.020 10.425 3.085 ;
        RECT 10.200 3.085 10.360 4.580 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 10.560 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 10.560 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 10.560 0.200 ;
        RECT 1.120 0.200 1.280 1.520 ;
        RECT 5.440 0.200 5.600 1.520 ;
        RECT 9.280 0.200 9.440 1.520 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.480 0.580 4.640 1.520 ;
      RECT 8.320 0.580 8.480 1.520 ;
      RECT 4.895 1.175 5.185 1.505 ;
      RECT 4.960 1.505 5.120 1.920 ;
      RECT 4.910 1.920 5.170 2.080 ;
      RECT 6.815 1.175 7.105 1.505 ;
      RECT 6.880 1.505 7.040 1.920 ;
      RECT 6.830 1.920 7.090 2.080 ;
      RECT 1.535 1.775 1.825 2.105 ;
      RECT 2.975 1.775 3.265 2.105 ;
      RECT 8.735 1.775 9.025 2.105 ;
      RECT 2.975 3.315 3.265 3.645 ;
      RECT 8.735 3.315 9.025 3.645 ;
      RECT 4.910 3.340 5.170 3.500 ;
      RECT 4.960 3.500 5.120 3.735 ;
      RECT 4.895 3.735 5.185 4.065 ;
      RECT 6.830 3.340 7.090 3.500 ;
      RECT 6.880 3.500 7.040 3.735 ;
      RECT 6.815 3.735 7.105 4.065 ;
      RECT 0.200 0.580 0.360 1.855 ;
      RECT 0.175 1.855 0.385 2.145 ;
      RECT 0.200 2.145 0.360 3.695 ;
      RECT 0.175 3.695 0.385 3.985 ;
      RECT 0.200 3.985 0.360 4.580 ;
      RECT 1.120 4.000 1.280 4.265 ;
      RECT 1.095 4.265 1.305 4.555 ;
      RECT 1.120 4.555 1.280 4.580 ;
      RECT 2.040 0.580 2.200 1.255 ;
      RECT 2.015 1.255 2.225 1.545 ;
      RECT 2.040 1.545 2.200 3.275 ;
      RECT 2.015 3.275 2.225 3.565 ;
      RECT 2.040 3.565 2.200 4.580 ;
      RECT 3.520 0.580 3.680 2.440 ;
      RECT 3.520 2.440 6.130 2.600 ;
      RECT 3.520 2.600 3.680 4.580 ;
      RECT 4.480 4.000 4.640 4.580 ;
      RECT 5.440 4.000 5.600 4.265 ;
      RECT 5.415 4.265 5.625 4.555 ;
      RECT 5.440 4.555 5.600 4.580 ;
      RECT 6.400 0.580 6.560 2.860 ;
      RECT 3.950 2.860 6.560 3.020 ;
      RECT 6.400 3.020 6.560 4.580 ;
      RECT 7.360 0.580 7.520 2.440 ;
      RECT 7.360 2.440 9.970 2.600 ;
      RECT 7.360 2.600 7.520 4.580 ;
      RECT 8.320 4.000 8.480 4.580 ;
      RECT 9.280 4.000 9.440 4.265 ;
      RECT 9.255 4.265 9.465 4.555 ;
      RECT 9.280 4.555 9.440 4.580 ;
    LAYER Metal2 ;
      RECT 1.975 1.300 7.105 1.500 ;
      RECT 0.135 1.900 9.025 2.100 ;
      RECT 1.975 3.320 9.025 3.520 ;
      RECT 0.135 3.740 7.105 3.940 ;
  END
END ixs_hv_dff_1
