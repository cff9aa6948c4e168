VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE IxshiftSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 5.040 ;
END IxshiftSite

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
        RECT 1.080 0.500 1.240 1.600 ;
        RECT 1.080 1.600 1.305 3.020 ;
        RECT 1.080 3.020 1.240 4.470 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 3.530 0.360 4.840 ;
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
        RECT 0.200 0.200 0.360 1.100 ;
    END
  END VSS
  OBS
  END
END ixs_lv_inv_1

MACRO ixs_lv_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_inv_2 0 0 ;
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
        RECT 1.120 0.500 1.280 1.600 ;
        RECT 1.095 1.600 1.305 3.020 ;
        RECT 1.120 3.020 1.280 4.470 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 3.530 0.360 4.840 ;
        RECT 2.040 3.530 2.200 4.840 ;
        RECT 0.000 4.840 2.400 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 2.400 0.200 ;
        RECT 0.200 0.200 0.360 1.100 ;
        RECT 2.040 0.200 2.200 1.100 ;
    END
  END VSS
  OBS
  END
END ixs_lv_inv_2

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
        RECT 1.120 0.500 1.280 1.600 ;
        RECT 3.040 0.500 3.200 1.600 ;
        RECT 1.095 1.600 3.200 1.760 ;
        RECT 1.095 1.760 1.305 2.860 ;
        RECT 1.095 2.860 3.200 3.020 ;
        RECT 1.120 3.020 1.280 4.470 ;
        RECT 3.040 3.020 3.200 4.470 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 3.530 0.360 4.840 ;
        RECT 2.080 3.530 2.240 4.840 ;
        RECT 3.960 3.530 4.120 4.840 ;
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
        RECT 0.200 0.200 0.360 1.100 ;
        RECT 2.080 0.200 2.240 1.100 ;
        RECT 3.960 0.200 4.120 1.100 ;
    END
  END VSS
  OBS
  END
END ixs_lv_inv_4

MACRO ixs_lv_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_buf_1 0 0 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.040 0.500 2.200 1.600 ;
        RECT 2.040 1.600 2.265 3.020 ;
        RECT 2.040 3.020 2.200 4.470 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.120 3.530 1.280 4.840 ;
        RECT 0.000 4.840 2.400 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 2.400 0.200 ;
        RECT 1.120 0.200 1.280 1.100 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.550 2.230 1.810 2.390 ;
      RECT 0.200 0.500 0.360 2.860 ;
      RECT 1.600 2.390 1.760 2.860 ;
      RECT 0.200 2.860 1.760 3.020 ;
      RECT 0.200 3.020 0.360 4.470 ;
  END
END ixs_lv_buf_1

MACRO ixs_lv_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_buf_2 0 0 ;
  SIZE 3.360 BY 5.040 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.080 0.500 2.240 1.600 ;
        RECT 2.055 1.600 2.265 3.020 ;
        RECT 2.080 3.020 2.240 4.470 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.120 3.530 1.280 4.840 ;
        RECT 3.000 3.530 3.160 4.840 ;
        RECT 0.000 4.840 3.360 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 3.360 0.200 ;
        RECT 1.120 0.200 1.280 1.100 ;
        RECT 3.000 0.200 3.160 1.100 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.550 2.230 1.810 2.390 ;
      RECT 0.200 0.500 0.360 2.860 ;
      RECT 1.600 2.390 1.760 2.860 ;
      RECT 0.200 2.860 1.760 3.020 ;
      RECT 0.200 3.020 0.360 4.470 ;
  END
END ixs_lv_buf_2

MACRO ixs_lv_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_buf_4 0 0 ;
  SIZE 6.240 BY 5.040 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.040 0.500 3.200 1.600 ;
        RECT 4.960 0.500 5.120 1.600 ;
        RECT 3.015 1.600 5.120 1.760 ;
        RECT 3.015 1.760 3.225 2.860 ;
        RECT 3.015 2.860 5.120 3.020 ;
        RECT 3.040 3.020 3.200 4.470 ;
        RECT 4.960 3.020 5.120 4.470 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 3.530 0.360 4.840 ;
        RECT 2.080 3.530 2.240 4.840 ;
        RECT 4.000 3.530 4.160 4.840 ;
        RECT 5.880 3.530 6.040 4.840 ;
        RECT 0.000 4.840 6.240 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 6.240 0.200 ;
        RECT 0.200 0.200 0.360 1.100 ;
        RECT 2.080 0.200 2.240 1.100 ;
        RECT 4.000 0.200 4.160 1.100 ;
        RECT 5.880 0.200 6.040 1.100 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.510 2.230 2.770 2.390 ;
      RECT 1.120 0.500 1.280 2.860 ;
      RECT 2.560 2.390 2.720 2.860 ;
      RECT 1.120 2.860 2.720 3.020 ;
      RECT 1.120 3.020 1.280 4.470 ;
  END
END ixs_lv_buf_4

MACRO ixs_lv_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_tiehi 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 1.540 2.265 1.700 ;
        RECT 2.040 1.700 2.265 4.470 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.160 3.530 1.320 4.840 ;
        RECT 0.000 4.840 2.400 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 2.400 0.200 ;
        RECT 1.080 0.200 1.240 1.100 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.500 0.360 2.230 ;
      RECT 0.200 2.230 1.760 2.390 ;
      RECT 1.600 2.390 1.760 2.920 ;
      RECT 1.550 2.920 1.810 3.080 ;
  END
END ixs_lv_tiehi

MACRO ixs_lv_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_tielo 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.500 0.360 2.230 ;
        RECT 0.135 2.230 1.760 2.390 ;
        RECT 1.600 2.390 1.760 2.920 ;
        RECT 1.550 2.920 1.810 3.080 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.160 3.530 1.320 4.840 ;
        RECT 0.000 4.840 2.400 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 2.400 0.200 ;
        RECT 1.080 0.200 1.240 1.100 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.590 1.540 2.200 1.700 ;
      RECT 2.040 1.700 2.200 4.470 ;
  END
END ixs_lv_tielo

MACRO ixs_lv_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_tap 0 0 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 2.620 0.560 4.840 ;
        RECT 0.000 4.840 0.960 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 0.960 0.200 ;
        RECT 0.130 0.200 0.830 0.580 ;
    END
  END VSS
  OBS
  END
END ixs_lv_tap

MACRO ixs_lv_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_fill_1 0 0 ;
  SIZE 0.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 0.480 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 0.480 0.200 ;
    END
  END VSS
  OBS
  END
END ixs_lv_fill_1

MACRO ixs_lv_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_fill_2 0 0 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 0.960 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 0.960 0.200 ;
    END
  END VSS
  OBS
  END
END ixs_lv_fill_2

MACRO ixs_lv_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_fill_4 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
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
    END
  END VSS
  OBS
  END
END ixs_lv_fill_4

MACRO ixs_lv_fill_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_fill_8 0 0 ;
  SIZE 3.840 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 3.840 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 3.840 0.200 ;
    END
  END VSS
  OBS
  END
END ixs_lv_fill_8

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
        RECT 0.200 0.200 0.360 1.100 ;
        RECT 1.080 0.200 1.240 1.100 ;
    END
  END VSS
  OBS
  END
END ixs_lv_decap_4

MACRO ixs_lv_decap_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ixs_lv_decap_8 0 0 ;
  SIZE 3.840 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 1.540 0.850 1.700 ;
        RECT 2.510 1.540 2.770 1.700 ;
        RECT 0.640 1.700 0.800 4.840 ;
        RECT 1.160 3.530 1.320 4.840 ;
        RECT 2.040 3.530 2.200 4.840 ;
        RECT 2.560 1.700 2.720 4.840 ;
        RECT 0.000 4.840 3.840 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 3.840 0.200 ;
        RECT 0.200 0.200 0.360 1.100 ;
        RECT 1.080 0.200 1.240 1.100 ;
        RECT 2.120 0.200 2.280 1.100 ;
        RECT 3.000 0.200 3.160 1.100 ;
        RECT 1.600 0.200 1.760 2.920 ;
        RECT 1.550 2.920 1.810 3.080 ;
    END
  END VSS
  OBS
  END
END ixs_lv_decap_8

MACRO ixs_hv_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_inv_1 0 0 ;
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
        RECT 1.080 0.430 1.240 1.600 ;
        RECT 1.080 1.600 1.305 3.020 ;
        RECT 1.080 3.020 1.240 4.570 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 1.440 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 1.440 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 1.440 0.200 ;
        RECT 0.200 0.200 0.360 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 3.630 0.360 4.265 ;
      RECT 0.175 4.265 0.385 4.555 ;
      RECT 0.200 4.555 0.360 4.570 ;
  END
END ixs_hv_inv_1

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
        RECT 1.120 0.430 1.280 1.600 ;
        RECT 1.095 1.600 1.305 3.020 ;
        RECT 1.120 3.020 1.280 4.570 ;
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
        RECT 0.200 0.200 0.360 1.370 ;
        RECT 2.040 0.200 2.200 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 3.630 0.360 4.265 ;
      RECT 0.175 4.265 0.385 4.555 ;
      RECT 0.200 4.555 0.360 4.570 ;
      RECT 2.040 3.630 2.200 4.265 ;
      RECT 2.015 4.265 2.225 4.555 ;
      RECT 2.040 4.555 2.200 4.570 ;
  END
END ixs_hv_inv_2

MACRO ixs_hv_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_inv_4 0 0 ;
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
        RECT 1.120 0.430 1.280 1.600 ;
        RECT 3.040 0.430 3.200 1.600 ;
        RECT 1.095 1.600 3.200 1.760 ;
        RECT 1.095 1.760 1.305 2.860 ;
        RECT 1.095 2.860 3.200 3.020 ;
        RECT 1.120 3.020 1.280 4.570 ;
        RECT 3.040 3.020 3.200 4.570 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 4.320 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 4.320 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 4.320 0.200 ;
        RECT 0.200 0.200 0.360 1.370 ;
        RECT 2.080 0.200 2.240 1.370 ;
        RECT 3.960 0.200 4.120 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 3.630 0.360 4.265 ;
      RECT 0.175 4.265 0.385 4.555 ;
      RECT 0.200 4.555 0.360 4.570 ;
      RECT 2.080 3.630 2.240 4.265 ;
      RECT 2.055 4.265 2.265 4.555 ;
      RECT 2.080 4.555 2.240 4.570 ;
      RECT 3.960 3.630 4.120 4.265 ;
      RECT 3.935 4.265 4.145 4.555 ;
      RECT 3.960 4.555 4.120 4.570 ;
  END
END ixs_hv_inv_4

MACRO ixs_hv_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_buf_1 0 0 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.040 0.430 2.200 1.600 ;
        RECT 2.040 1.600 2.265 3.020 ;
        RECT 2.040 3.020 2.200 4.570 ;
    END
  END X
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
        RECT 1.120 0.200 1.280 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.550 2.230 1.810 2.390 ;
      RECT 0.200 0.430 0.360 2.860 ;
      RECT 1.600 2.390 1.760 2.860 ;
      RECT 0.200 2.860 1.760 3.020 ;
      RECT 0.200 3.020 0.360 4.570 ;
      RECT 1.120 3.630 1.280 4.265 ;
      RECT 1.095 4.265 1.305 4.555 ;
      RECT 1.120 4.555 1.280 4.570 ;
  END
END ixs_hv_buf_1

MACRO ixs_hv_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_buf_2 0 0 ;
  SIZE 3.360 BY 5.040 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.080 0.430 2.240 1.600 ;
        RECT 2.055 1.600 2.265 3.020 ;
        RECT 2.080 3.020 2.240 4.570 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 3.360 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 3.360 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 3.360 0.200 ;
        RECT 1.120 0.200 1.280 1.370 ;
        RECT 3.000 0.200 3.160 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.550 2.230 1.810 2.390 ;
      RECT 0.200 0.430 0.360 2.860 ;
      RECT 1.600 2.390 1.760 2.860 ;
      RECT 0.200 2.860 1.760 3.020 ;
      RECT 0.200 3.020 0.360 4.570 ;
      RECT 1.120 3.630 1.280 4.265 ;
      RECT 1.095 4.265 1.305 4.555 ;
      RECT 1.120 4.555 1.280 4.570 ;
      RECT 3.000 3.630 3.160 4.265 ;
      RECT 2.975 4.265 3.185 4.555 ;
      RECT 3.000 4.555 3.160 4.570 ;
  END
END ixs_hv_buf_2

MACRO ixs_hv_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_buf_4 0 0 ;
  SIZE 6.240 BY 5.040 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.040 0.430 3.200 1.600 ;
        RECT 4.960 0.430 5.120 1.600 ;
        RECT 3.015 1.600 5.120 1.760 ;
        RECT 3.015 1.760 3.225 2.860 ;
        RECT 3.015 2.860 5.120 3.020 ;
        RECT 3.040 3.020 3.200 4.570 ;
        RECT 4.960 3.020 5.120 4.570 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 6.240 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 6.240 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 6.240 0.200 ;
        RECT 0.200 0.200 0.360 1.370 ;
        RECT 2.080 0.200 2.240 1.370 ;
        RECT 4.000 0.200 4.160 1.370 ;
        RECT 5.880 0.200 6.040 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 3.630 0.360 4.265 ;
      RECT 0.175 4.265 0.385 4.555 ;
      RECT 0.200 4.555 0.360 4.570 ;
      RECT 2.510 2.230 2.770 2.390 ;
      RECT 1.120 0.430 1.280 2.860 ;
      RECT 2.560 2.390 2.720 2.860 ;
      RECT 1.120 2.860 2.720 3.020 ;
      RECT 1.120 3.020 1.280 4.570 ;
      RECT 2.080 3.630 2.240 4.265 ;
      RECT 2.055 4.265 2.265 4.555 ;
      RECT 2.080 4.555 2.240 4.570 ;
      RECT 4.000 3.630 4.160 4.265 ;
      RECT 3.975 4.265 4.185 4.555 ;
      RECT 4.000 4.555 4.160 4.570 ;
      RECT 5.880 3.630 6.040 4.265 ;
      RECT 5.855 4.265 6.065 4.555 ;
      RECT 5.880 4.555 6.040 4.570 ;
  END
END ixs_hv_buf_4

MACRO ixs_hv_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_tiehi 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 1.760 2.265 1.920 ;
        RECT 2.040 1.920 2.265 4.570 ;
    END
  END HI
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
        RECT 1.080 0.200 1.240 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.430 0.360 2.230 ;
      RECT 0.200 2.230 1.760 2.390 ;
      RECT 1.600 2.390 1.760 2.920 ;
      RECT 1.550 2.920 1.810 3.080 ;
      RECT 1.160 3.630 1.320 4.265 ;
      RECT 1.135 4.265 1.345 4.555 ;
      RECT 1.160 4.555 1.320 4.570 ;
  END
END ixs_hv_tiehi

MACRO ixs_hv_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_tielo 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.430 0.360 2.230 ;
        RECT 0.135 2.230 1.760 2.390 ;
        RECT 1.600 2.390 1.760 2.920 ;
        RECT 1.550 2.920 1.810 3.080 ;
    END
  END LO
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
        RECT 1.080 0.200 1.240 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.160 3.630 1.320 4.265 ;
      RECT 1.135 4.265 1.345 4.555 ;
      RECT 1.160 4.555 1.320 4.570 ;
      RECT 0.590 1.760 2.200 1.920 ;
      RECT 2.040 1.920 2.200 4.570 ;
  END
END ixs_hv_tielo

MACRO ixs_hv_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_tap 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 1.920 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 1.920 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 1.920 0.200 ;
        RECT 0.130 0.200 1.790 0.580 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.880 2.950 1.040 4.265 ;
      RECT 0.855 4.265 1.065 4.555 ;
  END
END ixs_hv_tap

MACRO ixs_hv_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_fill_1 0 0 ;
  SIZE 0.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 0.480 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 0.480 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 0.480 0.200 ;
    END
  END VSS
  OBS
  END
END ixs_hv_fill_1

MACRO ixs_hv_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_fill_2 0 0 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 0.960 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 0.960 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 0.960 0.200 ;
    END
  END VSS
  OBS
  END
END ixs_hv_fill_2

MACRO ixs_hv_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_fill_4 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 1.920 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 1.920 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 1.920 0.200 ;
    END
  END VSS
  OBS
  END
END ixs_hv_fill_4

MACRO ixs_hv_fill_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_fill_8 0 0 ;
  SIZE 3.840 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 3.840 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 3.840 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 3.840 0.200 ;
    END
  END VSS
  OBS
  END
END ixs_hv_fill_8

MACRO ixs_hv_decap_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_decap_4 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 1.920 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 1.920 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 1.920 0.200 ;
        RECT 0.200 0.200 0.360 1.370 ;
        RECT 1.080 0.200 1.240 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.590 1.760 0.850 1.920 ;
      RECT 0.640 1.920 0.800 4.265 ;
      RECT 0.615 4.265 0.825 4.555 ;
  END
END ixs_hv_decap_4

MACRO ixs_hv_decap_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ixs_hv_decap_8 0 0 ;
  SIZE 3.840 BY 5.040 ;
  SYMMETRY X Y ;
  SITE IxshiftSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 3.840 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 3.840 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 3.840 0.200 ;
        RECT 0.200 0.200 0.360 1.370 ;
        RECT 1.080 0.200 1.240 1.370 ;
        RECT 2.120 0.200 2.280 1.370 ;
        RECT 3.000 0.200 3.160 1.370 ;
        RECT 1.600 0.200 1.760 2.920 ;
        RECT 1.550 2.920 1.810 3.080 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.590 1.760 0.850 1.920 ;
      RECT 0.640 1.920 0.800 4.265 ;
      RECT 0.615 4.265 0.825 4.555 ;
      RECT 2.510 1.760 2.770 1.920 ;
      RECT 2.560 1.920 2.720 4.265 ;
      RECT 2.535 4.265 2.745 4.555 ;
      RECT 1.160 3.630 1.320 4.265 ;
      RECT 1.135 4.265 1.345 4.555 ;
      RECT 1.160 4.555 1.320 4.570 ;
      RECT 2.040 3.630 2.200 4.265 ;
      RECT 2.015 4.265 2.225 4.555 ;
      RECT 2.040 4.555 2.200 4.570 ;
  END
END ixs_hv_decap_8

MACRO ixs_iso0_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_iso0_1 0 0 ;
  SIZE 4.800 BY 5.040 ;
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
        RECT 4.440 0.430 4.600 1.600 ;
        RECT 4.440 1.600 4.665 3.020 ;
        RECT 4.440 3.020 4.600 4.570 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 4.800 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 4.800 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 4.800 0.200 ;
        RECT 1.120 0.200 1.280 1.370 ;
        RECT 3.560 0.200 3.720 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.080 0.430 2.240 1.370 ;
      RECT 1.550 2.230 1.810 2.390 ;
      RECT 0.200 0.430 0.360 2.860 ;
      RECT 1.600 2.390 1.760 2.860 ;
      RECT 0.200 2.860 1.760 3.020 ;
      RECT 0.200 3.020 0.360 4.570 ;
      RECT 1.120 3.630 1.280 4.265 ;
      RECT 1.095 4.265 1.305 4.555 ;
      RECT 1.120 4.555 1.280 4.570 ;
      RECT 3.000 0.430 3.160 2.230 ;
      RECT 3.000 2.230 4.210 2.390 ;
      RECT 3.000 2.390 3.160 2.860 ;
      RECT 2.080 2.860 3.160 3.020 ;
      RECT 2.080 3.020 2.240 4.570 ;
      RECT 3.000 3.630 3.160 4.265 ;
      RECT 2.975 4.265 3.185 4.555 ;
      RECT 3.000 4.555 3.160 4.570 ;
      RECT 3.560 3.630 3.720 4.265 ;
      RECT 3.535 4.265 3.745 4.555 ;
      RECT 3.560 4.555 3.720 4.570 ;
  END
END ixs_iso0_1

MACRO ixs_iso0_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_iso0_2 0 0 ;
  SIZE 5.760 BY 5.040 ;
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
        RECT 4.480 0.430 4.640 1.600 ;
        RECT 4.455 1.600 4.665 3.020 ;
        RECT 4.480 3.020 4.640 4.570 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 5.760 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 5.760 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 5.760 0.200 ;
        RECT 1.120 0.200 1.280 1.370 ;
        RECT 3.560 0.200 3.720 1.370 ;
        RECT 5.400 0.200 5.560 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.080 0.430 2.240 1.370 ;
      RECT 1.550 2.230 1.810 2.390 ;
      RECT 0.200 0.430 0.360 2.860 ;
      RECT 1.600 2.390 1.760 2.860 ;
      RECT 0.200 2.860 1.760 3.020 ;
      RECT 0.200 3.020 0.360 4.570 ;
      RECT 1.120 3.630 1.280 4.265 ;
      RECT 1.095 4.265 1.305 4.555 ;
      RECT 1.120 4.555 1.280 4.570 ;
      RECT 3.000 0.430 3.160 2.230 ;
      RECT 3.000 2.230 4.210 2.390 ;
      RECT 3.000 2.390 3.160 2.860 ;
      RECT 2.080 2.860 3.160 3.020 ;
      RECT 2.080 3.020 2.240 4.570 ;
      RECT 3.000 3.630 3.160 4.265 ;
      RECT 2.975 4.265 3.185 4.555 ;
      RECT 3.000 4.555 3.160 4.570 ;
      RECT 3.560 3.630 3.720 4.265 ;
      RECT 3.535 4.265 3.745 4.555 ;
      RECT 3.560 4.555 3.720 4.570 ;
      RECT 5.400 3.630 5.560 4.265 ;
      RECT 5.375 4.265 5.585 4.555 ;
      RECT 5.400 4.555 5.560 4.570 ;
  END
END ixs_iso0_2

MACRO ixs_iso0_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_iso0_4 0 0 ;
  SIZE 7.680 BY 5.040 ;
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
        RECT 4.480 0.430 4.640 1.600 ;
        RECT 6.400 0.430 6.560 1.600 ;
        RECT 4.455 1.600 6.560 1.760 ;
        RECT 4.455 1.760 4.665 2.860 ;
        RECT 4.455 2.860 6.560 3.020 ;
        RECT 4.480 3.020 4.640 4.570 ;
        RECT 6.400 3.020 6.560 4.570 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 7.680 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 7.680 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 7.680 0.200 ;
        RECT 1.120 0.200 1.280 1.370 ;
        RECT 3.560 0.200 3.720 1.370 ;
        RECT 5.440 0.200 5.600 1.370 ;
        RECT 7.320 0.200 7.480 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.080 0.430 2.240 1.370 ;
      RECT 1.550 2.230 1.810 2.390 ;
      RECT 0.200 0.430 0.360 2.860 ;
      RECT 1.600 2.390 1.760 2.860 ;
      RECT 0.200 2.860 1.760 3.020 ;
      RECT 0.200 3.020 0.360 4.570 ;
      RECT 1.120 3.630 1.280 4.265 ;
      RECT 1.095 4.265 1.305 4.555 ;
      RECT 1.120 4.555 1.280 4.570 ;
      RECT 3.000 0.430 3.160 2.230 ;
      RECT 3.000 2.230 4.210 2.390 ;
      RECT 3.000 2.390 3.160 2.860 ;
      RECT 2.080 2.860 3.160 3.020 ;
      RECT 2.080 3.020 2.240 4.570 ;
      RECT 3.000 3.630 3.160 4.265 ;
      RECT 2.975 4.265 3.185 4.555 ;
      RECT 3.000 4.555 3.160 4.570 ;
      RECT 3.560 3.630 3.720 4.265 ;
      RECT 3.535 4.265 3.745 4.555 ;
      RECT 3.560 4.555 3.720 4.570 ;
      RECT 5.440 3.630 5.600 4.265 ;
      RECT 5.415 4.265 5.625 4.555 ;
      RECT 5.440 4.555 5.600 4.570 ;
      RECT 7.320 3.630 7.480 4.265 ;
      RECT 7.295 4.265 7.505 4.555 ;
      RECT 7.320 4.555 7.480 4.570 ;
  END
END ixs_iso0_4

MACRO ixs_iso1_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_iso1_1 0 0 ;
  SIZE 3.360 BY 5.040 ;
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
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 1.955 1.785 2.230 ;
        RECT 1.550 2.230 1.810 2.390 ;
        RECT 1.575 2.390 1.785 2.665 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.000 0.430 3.160 1.600 ;
        RECT 3.000 1.600 3.225 3.020 ;
        RECT 3.000 3.020 3.160 4.570 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 3.360 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 3.360 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 3.360 0.200 ;
        RECT 0.200 0.200 0.360 1.370 ;
        RECT 2.080 0.200 2.240 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.510 2.230 2.770 2.390 ;
      RECT 1.120 0.430 1.280 2.860 ;
      RECT 2.560 2.390 2.720 2.860 ;
      RECT 0.200 2.860 2.720 3.020 ;
      RECT 0.200 3.020 0.360 4.570 ;
      RECT 1.120 3.630 1.280 4.570 ;
      RECT 2.080 3.630 2.240 4.265 ;
      RECT 2.055 4.265 2.265 4.555 ;
      RECT 2.080 4.555 2.240 4.570 ;
  END
END ixs_iso1_1

MACRO ixs_iso1_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_iso1_2 0 0 ;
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
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 1.955 1.785 2.230 ;
        RECT 1.550 2.230 1.810 2.390 ;
        RECT 1.575 2.390 1.785 2.665 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.040 0.430 3.200 1.600 ;
        RECT 3.015 1.600 3.225 3.020 ;
        RECT 3.040 3.020 3.200 4.570 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 4.320 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 4.320 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 4.320 0.200 ;
        RECT 0.200 0.200 0.360 1.370 ;
        RECT 2.080 0.200 2.240 1.370 ;
        RECT 3.960 0.200 4.120 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.510 2.230 2.770 2.390 ;
      RECT 1.120 0.430 1.280 2.860 ;
      RECT 2.560 2.390 2.720 2.860 ;
      RECT 0.200 2.860 2.720 3.020 ;
      RECT 0.200 3.020 0.360 4.570 ;
      RECT 1.120 3.630 1.280 4.570 ;
      RECT 2.080 3.630 2.240 4.265 ;
      RECT 2.055 4.265 2.265 4.555 ;
      RECT 2.080 4.555 2.240 4.570 ;
      RECT 3.960 3.630 4.120 4.265 ;
      RECT 3.935 4.265 4.145 4.555 ;
      RECT 3.960 4.555 4.120 4.570 ;
  END
END ixs_iso1_2

MACRO ixs_iso1_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixs_iso1_4 0 0 ;
  SIZE 6.240 BY 5.040 ;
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
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 1.955 1.785 2.230 ;
        RECT 1.550 2.230 1.810 2.390 ;
        RECT 1.575 2.390 1.785 2.665 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.040 0.430 3.200 1.600 ;
        RECT 4.960 0.430 5.120 1.600 ;
        RECT 3.015 1.600 5.120 1.760 ;
        RECT 3.015 1.760 3.225 2.860 ;
        RECT 3.015 2.860 5.120 3.020 ;
        RECT 3.040 3.020 3.200 4.570 ;
        RECT 4.960 3.020 5.120 4.570 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 6.240 5.240 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.200 6.240 4.620 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 6.240 0.200 ;
        RECT 0.200 0.200 0.360 1.370 ;
        RECT 2.080 0.200 2.240 1.370 ;
        RECT 4.000 0.200 4.160 1.370 ;
        RECT 5.880 0.200 6.040 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.510 2.230 2.770 2.390 ;
      RECT 1.120 0.430 1.280 2.860 ;
      RECT 2.560 2.390 2.720 2.860 ;
      RECT 0.200 2.860 2.720 3.020 ;
      RECT 0.200 3.020 0.360 4.570 ;
      RECT 1.120 3.630 1.280 4.570 ;
      RECT 2.080 3.630 2.240 4.265 ;
      RECT 2.055 4.265 2.265 4.555 ;
      RECT 2.080 4.555 2.240 4.570 ;
      RECT 4.000 3.630 4.160 4.265 ;
      RECT 3.975 4.265 4.185 4.555 ;
      RECT 4.000 4.555 4.160 4.570 ;
      RECT 5.880 3.630 6.040 4.265 ;
      RECT 5.855 4.265 6.065 4.555 ;
      RECT 5.880 4.555 6.040 4.570 ;
  END
END ixs_iso1_4

END LIBRARY
