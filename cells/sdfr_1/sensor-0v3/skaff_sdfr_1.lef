VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE skaff_dh_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END skaff_dh_site

MACRO skaff_sdfr_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skaff_sdfr_1 0 0 ;
  SIZE 9.60 BY 7.56 ;
  SYMMETRY X Y ;
  SITE skaff_dh_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.795 5.745 1.005 6.175 ;
        RECT 0.795 5.745 1.065 6.175 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.760 0.500 3.920 0.760 ;
        RECT 3.760 3.020 3.920 3.280 ;
        RECT 3.760 0.640 3.920 3.140 ;
        RECT 3.735 1.600 3.945 2.000 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.515 1.545 7.725 1.975 ;
        RECT 7.515 1.615 7.725 1.905 ;
        RECT 7.515 1.000 7.725 1.760 ;
        RECT 7.515 1.000 7.785 1.450 ;
    END
  END RESET_B
  PIN SE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.795 1.385 1.005 1.815 ;
        RECT 0.375 1.385 1.005 1.815 ;
    END
  END SE
  PIN SI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.080 0.500 2.240 0.760 ;
        RECT 2.080 3.020 2.240 3.280 ;
        RECT 2.080 0.640 2.240 3.140 ;
        RECT 2.080 1.600 2.505 2.000 ;
    END
  END SI
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.800 6.460 8.960 7.060 ;
        RECT 8.800 4.280 8.960 4.540 ;
        RECT 8.800 4.420 8.960 6.920 ;
        RECT 8.800 5.060 9.225 5.460 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.600 4.000 ;
        RECT 0.400 3.020 0.560 3.280 ;
        RECT 0.400 3.020 0.560 3.780 ;
        RECT 7.120 2.680 7.280 3.280 ;
        RECT 7.120 2.680 7.280 3.780 ;
        RECT 8.800 3.020 8.960 3.280 ;
        RECT 8.800 3.020 8.960 3.780 ;
        RECT 1.240 4.280 1.400 4.540 ;
        RECT 1.240 3.780 1.400 4.540 ;
        RECT 3.760 4.280 3.920 4.540 ;
        RECT 3.760 3.780 3.920 4.540 ;
        RECT 7.960 4.280 8.120 4.540 ;
        RECT 7.960 3.780 8.120 4.540 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.600 0.220 ;
        RECT 0.000 7.340 9.600 7.780 ;
        RECT 0.400 0.500 0.560 0.760 ;
        RECT 0.400 0.000 0.560 0.760 ;
        RECT 7.120 0.500 7.280 1.440 ;
        RECT 7.120 0.000 7.280 1.440 ;
        RECT 1.240 6.460 1.400 7.060 ;
        RECT 1.240 6.460 1.400 7.560 ;
        RECT 2.920 6.120 3.080 7.060 ;
        RECT 2.920 6.120 3.080 7.560 ;
        RECT 7.960 6.460 8.120 7.060 ;
        RECT 7.960 6.460 8.120 7.560 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.240 0.500 1.400 0.760 ;
        RECT 2.920 0.500 3.080 0.760 ;
        RECT 4.600 0.500 4.760 0.760 ;
        RECT 5.440 0.500 5.600 1.440 ;
        RECT 8.800 0.500 8.960 1.440 ;
        RECT 8.800 0.500 8.960 2.220 ;
        RECT 8.775 2.075 8.985 2.365 ;
        RECT 1.240 3.020 1.400 3.280 ;
        RECT 2.920 3.020 3.080 3.280 ;
        RECT 4.600 3.020 4.760 3.280 ;
        RECT 5.440 2.680 5.600 3.280 ;
        RECT 7.960 3.020 8.120 3.280 ;
        RECT 7.960 2.220 8.120 3.280 ;
        RECT 7.935 2.075 8.145 2.365 ;
        RECT 0.400 6.460 0.560 7.060 ;
        RECT 2.080 6.460 2.240 7.060 ;
        RECT 4.600 6.120 4.760 7.060 ;
        RECT 5.440 6.460 5.600 7.060 ;
        RECT 6.280 6.460 6.440 7.060 ;
        RECT 7.120 6.800 7.280 7.060 ;
        RECT 0.400 4.280 0.560 4.540 ;
        RECT 2.080 4.280 2.240 4.540 ;
        RECT 2.920 4.280 3.080 4.540 ;
        RECT 2.920 4.280 3.080 5.110 ;
        RECT 2.895 4.965 3.105 5.255 ;
        RECT 4.600 4.280 4.760 4.540 ;
        RECT 5.440 4.280 5.600 4.540 ;
        RECT 6.280 4.280 6.440 4.540 ;
        RECT 7.120 4.280 7.280 4.540 ;
        RECT 1.240 0.640 1.400 3.140 ;
        RECT 2.920 0.640 3.080 3.140 ;
        RECT 4.600 0.640 4.760 3.140 ;
        RECT 5.440 0.640 5.600 3.140 ;
        RECT 1.635 1.685 1.845 2.115 ;
        RECT 1.240 1.820 1.740 1.980 ;
        RECT 2.475 0.885 2.685 1.315 ;
        RECT 3.315 2.565 3.525 2.995 ;
        RECT 3.315 1.100 3.525 2.780 ;
        RECT 4.995 2.565 5.205 2.995 ;
        RECT 4.995 1.755 5.205 2.780 ;
        RECT 5.835 1.540 6.045 1.970 ;
        RECT 6.675 1.540 6.885 1.970 ;
        RECT 6.675 1.755 6.885 2.365 ;
        RECT 8.355 2.425 8.565 2.855 ;
        RECT 9.195 1.545 9.405 1.975 ;
        RECT 2.475 0.955 2.685 1.245 ;
        RECT 3.315 0.955 3.525 1.245 ;
        RECT 2.895 2.495 3.105 2.785 ;
        RECT 4.575 2.495 4.785 2.785 ;
        RECT 4.995 1.610 5.205 1.900 ;
        RECT 5.835 1.610 6.045 1.900 ;
        RECT 6.675 2.075 6.885 2.365 ;
        RECT 5.415 2.495 5.625 2.785 ;
        RECT 8.355 2.495 8.565 2.785 ;
        RECT 9.195 1.615 9.405 1.905 ;
        RECT 0.400 4.420 0.560 6.920 ;
        RECT 2.080 4.420 2.240 6.920 ;
        RECT 4.600 4.420 4.760 6.920 ;
        RECT 5.440 4.420 5.600 6.920 ;
        RECT 6.280 4.420 6.440 6.920 ;
        RECT 7.120 4.420 7.280 6.920 ;
        RECT 1.635 5.885 1.845 6.315 ;
        RECT 3.315 5.585 3.525 6.015 ;
        RECT 3.315 5.800 3.525 6.040 ;
        RECT 4.155 5.345 4.365 5.775 ;
        RECT 4.995 6.245 5.205 6.675 ;
        RECT 4.995 4.945 5.205 5.375 ;
        RECT 4.995 4.690 5.205 5.160 ;
        RECT 5.835 5.885 6.045 6.315 ;
        RECT 5.835 4.690 6.045 6.100 ;
        RECT 6.675 5.645 6.885 6.075 ;
        RECT 6.280 5.780 6.780 5.940 ;
        RECT 7.515 4.895 7.725 5.325 ;
        RECT 8.355 4.895 8.565 5.325 ;
        RECT 9.195 5.825 9.405 6.255 ;
        RECT 0.375 6.315 0.585 6.605 ;
        RECT 1.635 6.315 1.845 6.605 ;
        RECT 4.995 6.315 5.205 6.605 ;
        RECT 2.055 4.545 2.265 4.835 ;
        RECT 4.995 4.545 5.205 4.835 ;
        RECT 5.835 4.545 6.045 4.835 ;
        RECT 3.315 5.895 3.525 6.185 ;
        RECT 9.195 5.895 9.405 6.185 ;
        RECT 4.155 5.415 4.365 5.705 ;
        RECT 7.095 5.415 7.305 5.705 ;
        RECT 4.575 4.965 4.785 5.255 ;
        RECT 5.415 4.965 5.625 5.255 ;
        RECT 7.515 4.965 7.725 5.255 ;
        RECT 8.355 4.965 8.565 5.255 ;
      LAYER Metal2 ;
        RECT 2.435 1.000 3.565 1.200 ;
        RECT 2.855 2.540 4.825 2.740 ;
        RECT 4.955 1.655 6.085 1.855 ;
        RECT 6.635 2.120 9.025 2.320 ;
        RECT 5.375 2.540 8.605 2.740 ;
        RECT 7.475 1.660 9.445 1.860 ;
        RECT 0.335 6.360 5.245 6.560 ;
        RECT 2.015 4.590 6.085 4.790 ;
        RECT 3.275 5.940 9.445 6.140 ;
        RECT 4.115 5.460 7.345 5.660 ;
        RECT 2.855 5.010 4.825 5.210 ;
        RECT 5.375 5.010 8.605 5.210 ;
  END
END skaff_sdfr_1

END LIBRARY
