VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE skaff_dh_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END skaff_dh_site

MACRO skaff_dfrs_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skaff_dfrs_1 0 0 ;
  SIZE 10.08 BY 7.56 ;
  SYMMETRY X Y ;
  SITE skaff_dh_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.795 1.385 1.005 1.815 ;
        RECT 0.795 1.385 1.065 1.815 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.920 0.500 3.080 0.760 ;
        RECT 2.920 3.020 3.080 3.280 ;
        RECT 2.920 0.640 3.080 3.140 ;
        RECT 2.775 2.250 3.080 2.700 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.515 1.540 7.725 1.970 ;
        RECT 7.515 1.000 7.725 1.755 ;
        RECT 7.095 1.000 7.725 1.450 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.195 5.345 9.405 5.775 ;
        RECT 9.015 5.345 9.405 5.775 ;
    END
  END SET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 6.460 0.560 7.060 ;
        RECT 0.400 4.280 0.560 4.540 ;
        RECT 0.400 4.420 0.560 6.920 ;
        RECT 0.375 5.660 0.585 6.110 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 10.080 4.000 ;
        RECT 1.240 3.020 1.400 3.280 ;
        RECT 1.240 3.020 1.400 3.780 ;
        RECT 5.440 2.680 5.600 3.280 ;
        RECT 5.440 2.680 5.600 3.780 ;
        RECT 8.800 2.680 8.960 3.280 ;
        RECT 8.800 2.680 8.960 3.780 ;
        RECT 1.240 4.280 1.400 4.540 ;
        RECT 1.240 3.780 1.400 4.540 ;
        RECT 5.440 4.280 5.600 4.880 ;
        RECT 5.440 3.780 5.600 4.880 ;
        RECT 8.800 4.280 8.960 4.880 ;
        RECT 8.800 3.780 8.960 4.880 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 10.080 0.220 ;
        RECT 0.000 7.340 10.080 7.780 ;
        RECT 1.240 0.500 1.400 1.100 ;
        RECT 1.240 0.000 1.400 1.100 ;
        RECT 5.440 0.500 5.600 1.440 ;
        RECT 5.440 0.000 5.600 1.440 ;
        RECT 7.960 0.500 8.120 1.440 ;
        RECT 7.960 0.000 8.120 1.440 ;
        RECT 1.240 6.460 1.400 7.060 ;
        RECT 1.240 6.460 1.400 7.560 ;
        RECT 5.440 6.800 5.600 7.060 ;
        RECT 5.440 6.800 5.600 7.560 ;
        RECT 7.960 6.120 8.120 7.060 ;
        RECT 7.960 6.120 8.120 7.560 ;
        RECT 8.800 6.800 8.960 7.060 ;
        RECT 8.800 6.800 8.960 7.560 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.400 0.500 0.560 1.100 ;
        RECT 2.080 0.500 2.240 1.100 ;
        RECT 3.760 0.500 3.920 1.440 ;
        RECT 6.280 0.500 6.440 1.440 ;
        RECT 6.280 0.500 6.440 2.220 ;
        RECT 6.255 2.075 6.465 2.365 ;
        RECT 0.400 3.020 0.560 3.280 ;
        RECT 2.080 3.020 2.240 3.280 ;
        RECT 3.760 2.680 3.920 3.280 ;
        RECT 7.120 2.680 7.280 3.280 ;
        RECT 7.120 2.220 7.280 3.280 ;
        RECT 7.095 2.075 7.305 2.365 ;
        RECT 2.080 6.800 2.240 7.060 ;
        RECT 2.920 6.800 3.080 7.060 ;
        RECT 3.760 6.460 3.920 7.060 ;
        RECT 4.600 6.460 4.760 7.060 ;
        RECT 6.280 6.120 6.440 7.060 ;
        RECT 6.280 6.040 6.440 7.060 ;
        RECT 6.255 5.895 6.465 6.185 ;
        RECT 9.640 6.800 9.800 7.060 ;
        RECT 2.080 4.280 2.240 4.540 ;
        RECT 2.920 4.280 3.080 4.540 ;
        RECT 3.760 4.280 3.920 4.540 ;
        RECT 4.600 4.280 4.760 4.540 ;
        RECT 7.120 4.280 7.280 4.880 ;
        RECT 7.120 4.280 7.280 6.040 ;
        RECT 7.095 5.895 7.305 6.185 ;
        RECT 9.640 4.280 9.800 4.540 ;
        RECT 0.400 0.640 0.560 3.140 ;
        RECT 2.080 0.640 2.240 3.140 ;
        RECT 3.760 0.640 3.920 3.140 ;
        RECT 1.635 1.245 1.845 1.675 ;
        RECT 3.315 0.885 3.525 1.315 ;
        RECT 3.315 1.545 3.525 1.975 ;
        RECT 4.155 1.545 4.365 1.975 ;
        RECT 4.575 2.185 4.785 2.615 ;
        RECT 4.600 1.100 4.760 2.400 ;
        RECT 4.995 1.660 5.205 2.090 ;
        RECT 4.995 1.875 5.205 2.365 ;
        RECT 6.675 2.185 6.885 2.615 ;
        RECT 0.375 0.955 0.585 1.245 ;
        RECT 1.635 0.955 1.845 1.245 ;
        RECT 3.315 0.955 3.525 1.245 ;
        RECT 4.575 0.955 4.785 1.245 ;
        RECT 2.055 1.615 2.265 1.905 ;
        RECT 3.315 1.615 3.525 1.905 ;
        RECT 4.155 1.615 4.365 1.905 ;
        RECT 4.995 2.075 5.205 2.365 ;
        RECT 3.735 2.495 3.945 2.785 ;
        RECT 6.675 2.495 6.885 2.785 ;
        RECT 2.080 4.420 2.240 6.920 ;
        RECT 2.920 4.420 3.080 6.920 ;
        RECT 3.760 4.420 3.920 6.920 ;
        RECT 4.600 4.420 4.760 6.920 ;
        RECT 9.640 4.420 9.800 6.920 ;
        RECT 0.795 4.895 1.005 5.325 ;
        RECT 1.635 4.895 1.845 5.325 ;
        RECT 4.155 5.885 4.365 6.315 ;
        RECT 4.155 4.690 4.365 6.100 ;
        RECT 3.315 4.945 3.525 5.375 ;
        RECT 3.315 4.690 3.525 5.160 ;
        RECT 4.995 5.645 5.205 6.075 ;
        RECT 4.600 5.780 5.100 5.940 ;
        RECT 5.835 6.245 6.045 6.675 ;
        RECT 6.675 5.345 6.885 5.775 ;
        RECT 8.355 6.245 8.565 6.675 ;
        RECT 0.795 4.965 1.005 5.255 ;
        RECT 1.635 4.965 1.845 5.255 ;
        RECT 3.735 4.965 3.945 5.255 ;
        RECT 3.315 4.545 3.525 4.835 ;
        RECT 4.155 4.545 4.365 4.835 ;
        RECT 2.055 5.415 2.265 5.705 ;
        RECT 6.675 5.415 6.885 5.705 ;
        RECT 2.895 5.895 3.105 6.185 ;
        RECT 5.835 6.315 6.045 6.605 ;
        RECT 8.355 6.315 8.565 6.605 ;
        RECT 9.615 6.315 9.825 6.605 ;
      LAYER Metal2 ;
        RECT 0.335 1.000 4.825 1.200 ;
        RECT 2.015 1.660 4.405 1.860 ;
        RECT 4.955 2.120 7.345 2.320 ;
        RECT 3.695 2.540 6.925 2.740 ;
        RECT 0.755 5.010 3.985 5.210 ;
        RECT 3.275 4.590 4.405 4.790 ;
        RECT 2.015 5.460 6.925 5.660 ;
        RECT 2.855 5.940 7.345 6.140 ;
        RECT 5.795 6.360 9.865 6.560 ;
  END
END skaff_dfrs_1

END LIBRARY
