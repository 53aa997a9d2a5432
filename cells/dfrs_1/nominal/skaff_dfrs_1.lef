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
  SIZE 22.56 BY 7.56 ;
  SYMMETRY X Y ;
  SITE skaff_dh_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.755 1.385 1.965 1.815 ;
        RECT 1.755 1.385 2.025 1.815 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.840 0.500 5.000 0.760 ;
        RECT 4.840 2.680 5.000 3.280 ;
        RECT 4.840 0.640 5.000 3.140 ;
        RECT 4.695 2.250 5.000 2.700 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.115 1.245 17.325 1.675 ;
        RECT 17.115 1.000 17.325 1.460 ;
        RECT 16.695 1.000 17.325 1.450 ;
        RECT 17.115 1.460 17.325 1.745 ;
        RECT 17.115 1.455 17.325 1.745 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.675 5.345 21.885 5.775 ;
        RECT 21.495 5.345 21.885 5.775 ;
    END
  END SET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.360 6.460 1.520 7.060 ;
        RECT 1.360 4.280 1.520 4.880 ;
        RECT 1.360 4.420 1.520 6.920 ;
        RECT 1.335 5.660 1.545 6.110 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 22.560 4.000 ;
        RECT 0.460 2.680 0.620 3.280 ;
        RECT 0.460 2.680 0.620 3.780 ;
        RECT 2.200 2.680 2.360 3.280 ;
        RECT 2.200 2.680 2.360 3.780 ;
        RECT 4.000 2.680 4.160 3.280 ;
        RECT 4.000 2.680 4.160 3.780 ;
        RECT 10.240 2.680 10.400 3.280 ;
        RECT 10.240 2.680 10.400 3.780 ;
        RECT 15.040 2.680 15.200 3.280 ;
        RECT 15.040 2.680 15.200 3.780 ;
        RECT 18.400 2.680 18.560 3.280 ;
        RECT 18.400 2.680 18.560 3.780 ;
        RECT 0.460 4.280 0.620 4.880 ;
        RECT 0.460 3.780 0.620 4.880 ;
        RECT 2.200 4.280 2.360 4.880 ;
        RECT 2.200 3.780 2.360 4.880 ;
        RECT 10.240 4.280 10.400 4.880 ;
        RECT 10.240 3.780 10.400 4.880 ;
        RECT 18.400 4.280 18.560 4.880 ;
        RECT 18.400 3.780 18.560 4.880 ;
        RECT 21.280 4.280 21.440 4.880 ;
        RECT 21.280 3.780 21.440 4.880 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 22.560 0.220 ;
        RECT 0.000 7.340 22.560 7.780 ;
        RECT 2.200 0.500 2.360 1.100 ;
        RECT 2.200 0.000 2.360 1.100 ;
        RECT 10.240 0.500 10.400 1.100 ;
        RECT 10.240 0.000 10.400 1.100 ;
        RECT 17.560 0.500 17.720 1.100 ;
        RECT 17.560 0.000 17.720 1.100 ;
        RECT 2.200 6.460 2.360 7.060 ;
        RECT 2.200 6.460 2.360 7.560 ;
        RECT 10.240 6.800 10.400 7.060 ;
        RECT 10.240 6.800 10.400 7.560 ;
        RECT 17.560 6.460 17.720 7.060 ;
        RECT 17.560 6.460 17.720 7.560 ;
        RECT 18.400 6.800 18.560 7.060 ;
        RECT 18.400 6.800 18.560 7.560 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.360 0.500 1.520 1.100 ;
        RECT 3.040 0.500 3.200 1.100 ;
        RECT 5.680 0.500 5.840 1.100 ;
        RECT 15.880 0.500 16.040 1.100 ;
        RECT 15.880 0.500 16.040 2.220 ;
        RECT 15.855 2.075 16.065 2.365 ;
        RECT 1.360 2.680 1.520 3.280 ;
        RECT 3.040 2.680 3.200 3.280 ;
        RECT 5.680 2.680 5.840 3.280 ;
        RECT 6.495 3.005 6.705 3.295 ;
        RECT 6.495 2.865 6.705 3.295 ;
        RECT 11.175 3.005 11.385 3.295 ;
        RECT 11.175 2.865 11.385 3.295 ;
        RECT 12.160 2.680 12.320 3.280 ;
        RECT 12.160 2.640 12.320 3.280 ;
        RECT 12.135 2.495 12.345 2.785 ;
        RECT 13.120 2.680 13.280 3.280 ;
        RECT 13.120 2.220 13.280 3.280 ;
        RECT 13.095 2.075 13.305 2.365 ;
        RECT 14.055 3.005 14.265 3.295 ;
        RECT 14.055 2.865 14.265 3.295 ;
        RECT 15.855 3.005 16.065 3.295 ;
        RECT 15.855 2.865 16.065 3.295 ;
        RECT 16.720 2.680 16.880 3.280 ;
        RECT 16.720 2.220 16.880 3.280 ;
        RECT 16.695 2.075 16.905 2.365 ;
        RECT 17.535 3.005 17.745 3.295 ;
        RECT 17.535 2.865 17.745 3.295 ;
        RECT 19.335 3.005 19.545 3.295 ;
        RECT 19.335 2.865 19.545 3.295 ;
        RECT 20.320 2.680 20.480 3.280 ;
        RECT 20.320 2.220 20.480 3.280 ;
        RECT 20.295 2.075 20.505 2.365 ;
        RECT 3.040 6.800 3.200 7.060 ;
        RECT 4.840 6.800 5.000 7.060 ;
        RECT 5.680 6.460 5.840 7.060 ;
        RECT 6.520 6.460 6.680 7.060 ;
        RECT 15.880 6.460 16.040 7.060 ;
        RECT 15.880 6.040 16.040 7.060 ;
        RECT 15.855 5.895 16.065 6.185 ;
        RECT 22.120 6.800 22.280 7.060 ;
        RECT 3.040 4.280 3.200 4.880 ;
        RECT 4.840 4.280 5.000 4.880 ;
        RECT 5.680 4.280 5.840 4.880 ;
        RECT 6.520 4.280 6.680 4.880 ;
        RECT 7.480 4.280 7.640 4.880 ;
        RECT 7.480 4.280 7.640 5.110 ;
        RECT 7.455 4.965 7.665 5.255 ;
        RECT 8.380 4.280 8.540 4.880 ;
        RECT 8.380 4.280 8.540 6.040 ;
        RECT 8.355 5.895 8.565 6.185 ;
        RECT 9.315 4.265 9.525 4.555 ;
        RECT 9.315 4.265 9.525 4.695 ;
        RECT 15.855 4.265 16.065 4.555 ;
        RECT 15.855 4.265 16.065 4.695 ;
        RECT 16.720 4.280 16.880 4.880 ;
        RECT 16.720 4.280 16.880 6.040 ;
        RECT 16.695 5.895 16.905 6.185 ;
        RECT 17.535 4.265 17.745 4.555 ;
        RECT 17.535 4.265 17.745 4.695 ;
        RECT 19.335 4.265 19.545 4.555 ;
        RECT 19.335 4.265 19.545 4.695 ;
        RECT 20.320 4.280 20.480 4.880 ;
        RECT 20.320 4.280 20.480 6.040 ;
        RECT 20.295 5.895 20.505 6.185 ;
        RECT 22.120 4.280 22.280 4.880 ;
        RECT 1.360 0.640 1.520 3.140 ;
        RECT 3.040 0.640 3.200 3.140 ;
        RECT 5.680 0.640 5.840 3.140 ;
        RECT 2.595 1.245 2.805 1.675 ;
        RECT 5.235 0.885 5.445 1.315 ;
        RECT 5.235 1.545 5.445 1.975 ;
        RECT 6.075 1.545 6.285 1.975 ;
        RECT 6.495 2.180 6.705 2.610 ;
        RECT 6.520 1.100 6.680 2.395 ;
        RECT 7.875 1.365 8.085 1.795 ;
        RECT 7.875 1.580 8.085 2.365 ;
        RECT 11.655 0.865 11.865 1.295 ;
        RECT 11.655 1.080 11.865 1.100 ;
        RECT 11.655 0.955 11.865 1.245 ;
        RECT 16.275 2.180 16.485 2.610 ;
        RECT 1.335 0.955 1.545 1.245 ;
        RECT 2.595 0.955 2.805 1.245 ;
        RECT 5.235 0.955 5.445 1.245 ;
        RECT 6.495 0.955 6.705 1.245 ;
        RECT 3.015 1.615 3.225 1.905 ;
        RECT 5.235 1.615 5.445 1.905 ;
        RECT 6.075 1.615 6.285 1.905 ;
        RECT 7.875 2.075 8.085 2.365 ;
        RECT 5.655 2.495 5.865 2.785 ;
        RECT 16.275 2.495 16.485 2.785 ;
        RECT 19.815 1.385 20.025 1.815 ;
        RECT 19.815 1.600 20.025 1.600 ;
        RECT 19.815 1.455 20.025 1.745 ;
        RECT 13.575 2.180 13.785 2.610 ;
        RECT 13.575 2.395 13.785 2.640 ;
        RECT 13.575 2.495 13.785 2.785 ;
        RECT 3.040 4.420 3.200 6.920 ;
        RECT 4.840 4.420 5.000 6.920 ;
        RECT 5.680 4.420 5.840 6.920 ;
        RECT 6.520 4.420 6.680 6.920 ;
        RECT 22.120 4.420 22.280 6.920 ;
        RECT 1.755 4.950 1.965 5.380 ;
        RECT 2.595 4.950 2.805 5.380 ;
        RECT 6.075 5.885 6.285 6.315 ;
        RECT 6.075 4.690 6.285 6.100 ;
        RECT 5.235 4.950 5.445 5.380 ;
        RECT 5.235 4.690 5.445 5.165 ;
        RECT 7.875 5.645 8.085 6.075 ;
        RECT 6.520 5.780 7.980 5.940 ;
        RECT 15.435 6.245 15.645 6.675 ;
        RECT 16.275 5.345 16.485 5.775 ;
        RECT 17.955 6.245 18.165 6.675 ;
        RECT 1.755 4.965 1.965 5.255 ;
        RECT 2.595 4.965 2.805 5.255 ;
        RECT 5.655 4.965 5.865 5.255 ;
        RECT 5.235 4.545 5.445 4.835 ;
        RECT 6.075 4.545 6.285 4.835 ;
        RECT 3.015 5.415 3.225 5.705 ;
        RECT 16.275 5.415 16.485 5.705 ;
        RECT 4.815 5.895 5.025 6.185 ;
        RECT 15.435 6.315 15.645 6.605 ;
        RECT 17.955 6.315 18.165 6.605 ;
        RECT 22.095 6.315 22.305 6.605 ;
        RECT 8.835 4.950 9.045 5.380 ;
        RECT 8.835 5.165 9.045 5.560 ;
        RECT 8.835 5.415 9.045 5.705 ;
        RECT 17.115 5.345 17.325 5.775 ;
        RECT 17.115 5.415 17.325 5.705 ;
        RECT 19.815 4.950 20.025 5.380 ;
        RECT 19.815 5.165 20.025 5.560 ;
        RECT 19.815 5.415 20.025 5.705 ;
      LAYER Metal2 ;
        RECT 6.455 3.050 11.425 3.250 ;
        RECT 14.015 3.050 16.105 3.250 ;
        RECT 17.495 3.050 19.585 3.250 ;
        RECT 9.275 4.310 16.105 4.510 ;
        RECT 17.495 4.310 19.585 4.510 ;
        RECT 1.295 1.000 11.905 1.200 ;
        RECT 2.975 1.660 6.325 1.860 ;
        RECT 7.835 2.120 16.945 2.320 ;
        RECT 5.615 2.540 16.525 2.740 ;
        RECT 16.655 2.120 20.545 2.320 ;
        RECT 17.075 1.500 20.065 1.700 ;
        RECT 1.715 5.010 7.705 5.210 ;
        RECT 5.195 4.590 6.325 4.790 ;
        RECT 2.975 5.460 16.525 5.660 ;
        RECT 4.775 5.940 20.545 6.140 ;
        RECT 15.395 6.360 22.345 6.560 ;
        RECT 17.075 5.460 20.065 5.660 ;
  END
END skaff_dfrs_1

END LIBRARY
