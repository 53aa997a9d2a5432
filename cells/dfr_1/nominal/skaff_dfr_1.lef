VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE skaff_dh_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END skaff_dh_site

MACRO skaff_dfr_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skaff_dfr_1 0 0 ;
  SIZE 14.88 BY 7.56 ;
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
        RECT 11.595 1.545 11.805 1.975 ;
        RECT 11.595 1.615 11.805 1.905 ;
        RECT 11.595 1.000 11.805 1.760 ;
        RECT 11.595 1.000 12.105 1.450 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.880 6.460 13.040 7.060 ;
        RECT 12.880 4.280 13.040 4.880 ;
        RECT 12.880 4.420 13.040 6.920 ;
        RECT 12.855 5.510 13.065 5.960 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 14.880 4.000 ;
        RECT 0.460 2.680 0.620 3.280 ;
        RECT 0.460 2.680 0.620 3.780 ;
        RECT 2.200 2.680 2.360 3.280 ;
        RECT 2.200 2.680 2.360 3.780 ;
        RECT 4.000 2.680 4.160 3.280 ;
        RECT 4.000 2.680 4.160 3.780 ;
        RECT 8.320 2.680 8.480 3.280 ;
        RECT 8.320 2.680 8.480 3.780 ;
        RECT 11.200 2.680 11.360 3.280 ;
        RECT 11.200 2.680 11.360 3.780 ;
        RECT 12.880 2.680 13.040 3.280 ;
        RECT 12.880 2.680 13.040 3.780 ;
        RECT 3.040 4.280 3.200 4.880 ;
        RECT 3.040 3.780 3.200 4.880 ;
        RECT 12.040 4.280 12.200 4.880 ;
        RECT 12.040 3.780 12.200 4.880 ;
        RECT 13.840 4.280 14.000 4.880 ;
        RECT 13.840 3.780 14.000 4.880 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 14.880 0.220 ;
        RECT 0.000 7.340 14.880 7.780 ;
        RECT 2.200 0.500 2.360 1.100 ;
        RECT 2.200 0.000 2.360 1.100 ;
        RECT 8.320 0.500 8.480 1.100 ;
        RECT 8.320 0.000 8.480 1.100 ;
        RECT 2.200 6.460 2.360 7.060 ;
        RECT 2.200 6.460 2.360 7.560 ;
        RECT 12.040 6.460 12.200 7.060 ;
        RECT 12.040 6.460 12.200 7.560 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.360 0.500 1.520 1.100 ;
        RECT 3.040 0.500 3.200 1.100 ;
        RECT 5.680 0.500 5.840 1.100 ;
        RECT 12.880 0.500 13.040 1.100 ;
        RECT 12.880 0.500 13.040 2.220 ;
        RECT 12.855 2.075 13.065 2.365 ;
        RECT 1.360 2.680 1.520 3.280 ;
        RECT 3.040 2.680 3.200 3.280 ;
        RECT 5.680 2.680 5.840 3.280 ;
        RECT 6.495 3.005 6.705 3.295 ;
        RECT 6.495 2.865 6.705 3.295 ;
        RECT 9.255 3.005 9.465 3.295 ;
        RECT 9.255 2.865 9.465 3.295 ;
        RECT 10.240 2.680 10.400 3.280 ;
        RECT 10.240 2.640 10.400 3.280 ;
        RECT 10.215 2.495 10.425 2.785 ;
        RECT 12.040 2.680 12.200 3.280 ;
        RECT 12.040 2.220 12.200 3.280 ;
        RECT 12.015 2.075 12.225 2.365 ;
        RECT 4.840 6.460 5.000 7.060 ;
        RECT 5.680 6.460 5.840 7.060 ;
        RECT 6.520 6.460 6.680 7.060 ;
        RECT 8.320 6.800 8.480 7.060 ;
        RECT 2.200 4.280 2.360 4.880 ;
        RECT 2.200 4.280 2.360 5.110 ;
        RECT 2.175 4.965 2.385 5.255 ;
        RECT 4.840 4.280 5.000 4.880 ;
        RECT 5.680 4.280 5.840 4.880 ;
        RECT 6.520 4.280 6.680 4.880 ;
        RECT 7.480 4.280 7.640 4.880 ;
        RECT 7.480 4.280 7.640 5.110 ;
        RECT 7.455 4.965 7.665 5.255 ;
        RECT 8.320 4.280 8.480 4.880 ;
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
        RECT 9.735 1.245 9.945 1.675 ;
        RECT 9.735 1.100 9.945 1.460 ;
        RECT 9.735 0.955 9.945 1.245 ;
        RECT 12.435 2.180 12.645 2.610 ;
        RECT 14.235 1.545 14.445 1.975 ;
        RECT 1.335 0.955 1.545 1.245 ;
        RECT 2.595 0.955 2.805 1.245 ;
        RECT 5.235 0.955 5.445 1.245 ;
        RECT 6.495 0.955 6.705 1.245 ;
        RECT 3.015 1.615 3.225 1.905 ;
        RECT 5.235 1.615 5.445 1.905 ;
        RECT 6.075 1.615 6.285 1.905 ;
        RECT 7.875 2.075 8.085 2.365 ;
        RECT 5.655 2.495 5.865 2.785 ;
        RECT 12.435 2.495 12.645 2.785 ;
        RECT 14.235 1.615 14.445 1.905 ;
        RECT 4.840 4.420 5.000 6.920 ;
        RECT 5.680 4.420 5.840 6.920 ;
        RECT 6.520 4.420 6.680 6.920 ;
        RECT 8.320 4.420 8.480 6.920 ;
        RECT 2.595 5.585 2.805 6.015 ;
        RECT 2.595 5.800 2.805 6.460 ;
        RECT 4.395 5.345 4.605 5.775 ;
        RECT 6.075 5.885 6.285 6.315 ;
        RECT 6.075 4.690 6.285 6.100 ;
        RECT 5.235 4.950 5.445 5.380 ;
        RECT 5.235 4.690 5.445 5.165 ;
        RECT 7.875 5.645 8.085 6.075 ;
        RECT 6.520 5.780 7.980 5.940 ;
        RECT 14.235 6.245 14.445 6.675 ;
        RECT 11.595 4.950 11.805 5.380 ;
        RECT 12.435 4.950 12.645 5.380 ;
        RECT 2.595 6.315 2.805 6.605 ;
        RECT 14.235 6.315 14.445 6.605 ;
        RECT 5.235 4.545 5.445 4.835 ;
        RECT 6.075 4.545 6.285 4.835 ;
        RECT 4.395 5.415 4.605 5.705 ;
        RECT 8.295 5.415 8.505 5.705 ;
        RECT 4.815 4.965 5.025 5.255 ;
        RECT 5.655 4.965 5.865 5.255 ;
        RECT 11.595 4.965 11.805 5.255 ;
        RECT 12.435 4.965 12.645 5.255 ;
      LAYER Metal2 ;
        RECT 6.455 3.050 9.505 3.250 ;
        RECT 1.295 1.000 9.985 1.200 ;
        RECT 2.975 1.660 6.325 1.860 ;
        RECT 7.835 2.120 13.105 2.320 ;
        RECT 5.615 2.540 12.685 2.740 ;
        RECT 11.555 1.660 14.485 1.860 ;
        RECT 2.555 6.360 14.485 6.560 ;
        RECT 5.195 4.590 6.325 4.790 ;
        RECT 2.135 5.010 5.065 5.210 ;
        RECT 4.355 5.460 8.545 5.660 ;
        RECT 5.615 5.010 12.685 5.210 ;
  END
END skaff_dfr_1

END LIBRARY
