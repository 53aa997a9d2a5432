VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE skaff_dh_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END skaff_dh_site

MACRO skaff_dfre_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skaff_dfre_1 0 0 ;
  SIZE 16.32 BY 7.56 ;
  SYMMETRY X Y ;
  SITE skaff_dh_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.755 5.745 1.965 6.175 ;
        RECT 1.755 5.745 2.025 6.175 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.040 0.500 3.200 0.760 ;
        RECT 3.040 2.680 3.200 3.280 ;
        RECT 3.040 0.640 3.200 3.140 ;
        RECT 3.040 1.600 3.465 2.000 ;
    END
  END D
  PIN DE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.755 1.385 1.965 1.815 ;
        RECT 1.335 1.385 1.965 1.815 ;
    END
  END DE
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.275 1.545 13.485 1.975 ;
        RECT 13.275 1.615 13.485 1.905 ;
        RECT 13.275 1.000 13.485 1.760 ;
        RECT 13.275 1.000 13.545 1.450 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.560 6.460 14.720 7.060 ;
        RECT 14.560 4.280 14.720 4.880 ;
        RECT 14.560 4.420 14.720 6.920 ;
        RECT 14.560 5.060 14.985 5.460 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 16.320 4.000 ;
        RECT 1.360 2.680 1.520 3.280 ;
        RECT 1.360 2.680 1.520 3.780 ;
        RECT 10.000 2.680 10.160 3.280 ;
        RECT 10.000 2.680 10.160 3.780 ;
        RECT 12.880 2.680 13.040 3.280 ;
        RECT 12.880 2.680 13.040 3.780 ;
        RECT 14.560 2.680 14.720 3.280 ;
        RECT 14.560 2.680 14.720 3.780 ;
        RECT 0.460 4.280 0.620 4.880 ;
        RECT 0.460 3.780 0.620 4.880 ;
        RECT 2.200 4.280 2.360 4.880 ;
        RECT 2.200 3.780 2.360 4.880 ;
        RECT 4.000 4.280 4.160 4.880 ;
        RECT 4.000 3.780 4.160 4.880 ;
        RECT 5.680 4.280 5.840 4.880 ;
        RECT 5.680 3.780 5.840 4.880 ;
        RECT 13.720 4.280 13.880 4.880 ;
        RECT 13.720 3.780 13.880 4.880 ;
        RECT 15.520 4.280 15.680 4.880 ;
        RECT 15.520 3.780 15.680 4.880 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 16.320 0.220 ;
        RECT 0.000 7.340 16.320 7.780 ;
        RECT 1.360 0.500 1.520 0.760 ;
        RECT 1.360 0.000 1.520 0.760 ;
        RECT 10.000 0.500 10.160 1.100 ;
        RECT 10.000 0.000 10.160 1.100 ;
        RECT 2.200 6.460 2.360 7.060 ;
        RECT 2.200 6.460 2.360 7.560 ;
        RECT 4.840 6.460 5.000 7.060 ;
        RECT 4.840 6.460 5.000 7.560 ;
        RECT 13.720 6.460 13.880 7.060 ;
        RECT 13.720 6.460 13.880 7.560 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.200 0.500 2.360 0.760 ;
        RECT 4.840 0.500 5.000 0.760 ;
        RECT 5.680 0.500 5.840 0.760 ;
        RECT 6.520 0.500 6.680 0.760 ;
        RECT 7.360 0.500 7.520 1.100 ;
        RECT 14.560 0.500 14.720 1.100 ;
        RECT 14.560 0.500 14.720 2.220 ;
        RECT 14.535 2.075 14.745 2.365 ;
        RECT 2.200 2.680 2.360 3.280 ;
        RECT 4.840 2.680 5.000 3.280 ;
        RECT 5.680 2.680 5.840 3.280 ;
        RECT 6.520 2.680 6.680 3.280 ;
        RECT 7.360 2.680 7.520 3.280 ;
        RECT 8.175 3.005 8.385 3.295 ;
        RECT 8.175 2.865 8.385 3.295 ;
        RECT 10.935 3.005 11.145 3.295 ;
        RECT 10.935 2.865 11.145 3.295 ;
        RECT 11.920 2.680 12.080 3.280 ;
        RECT 11.920 2.640 12.080 3.280 ;
        RECT 11.895 2.495 12.105 2.785 ;
        RECT 13.720 2.680 13.880 3.280 ;
        RECT 13.720 2.220 13.880 3.280 ;
        RECT 13.695 2.075 13.905 2.365 ;
        RECT 1.360 6.460 1.520 7.060 ;
        RECT 3.040 6.460 3.200 7.060 ;
        RECT 6.520 6.460 6.680 7.060 ;
        RECT 7.360 6.460 7.520 7.060 ;
        RECT 8.200 6.460 8.360 7.060 ;
        RECT 10.000 6.800 10.160 7.060 ;
        RECT 1.360 4.280 1.520 4.880 ;
        RECT 3.040 4.280 3.200 4.880 ;
        RECT 4.840 4.280 5.000 4.880 ;
        RECT 4.840 4.280 5.000 5.110 ;
        RECT 4.815 4.965 5.025 5.255 ;
        RECT 6.520 4.280 6.680 4.880 ;
        RECT 7.360 4.280 7.520 4.880 ;
        RECT 8.200 4.280 8.360 4.880 ;
        RECT 9.160 4.280 9.320 4.880 ;
        RECT 9.160 4.280 9.320 5.110 ;
        RECT 9.135 4.965 9.345 5.255 ;
        RECT 10.000 4.280 10.160 4.880 ;
        RECT 2.200 0.640 2.360 3.140 ;
        RECT 4.840 0.640 5.000 3.140 ;
        RECT 5.680 0.640 5.840 3.140 ;
        RECT 6.520 0.640 6.680 3.140 ;
        RECT 7.360 0.640 7.520 3.140 ;
        RECT 2.595 1.685 2.805 2.115 ;
        RECT 2.200 1.820 2.700 1.980 ;
        RECT 4.395 0.885 4.605 1.315 ;
        RECT 5.235 2.180 5.445 2.610 ;
        RECT 5.235 1.100 5.445 2.395 ;
        RECT 6.075 1.985 6.285 2.415 ;
        RECT 5.680 2.120 6.180 2.280 ;
        RECT 6.915 2.180 7.125 2.610 ;
        RECT 6.915 1.605 7.125 2.395 ;
        RECT 7.755 1.390 7.965 1.820 ;
        RECT 6.870 0.930 7.170 1.230 ;
        RECT 6.915 0.935 7.125 1.225 ;
        RECT 11.415 1.245 11.625 1.675 ;
        RECT 11.415 1.080 11.625 1.460 ;
        RECT 11.415 0.935 11.625 1.225 ;
        RECT 9.555 1.245 9.765 1.675 ;
        RECT 9.555 1.460 9.765 2.365 ;
        RECT 14.115 2.180 14.325 2.610 ;
        RECT 15.915 1.545 16.125 1.975 ;
        RECT 4.395 0.955 4.605 1.245 ;
        RECT 5.235 0.955 5.445 1.245 ;
        RECT 4.815 2.495 5.025 2.785 ;
        RECT 6.495 2.495 6.705 2.785 ;
        RECT 6.915 1.460 7.125 1.750 ;
        RECT 7.755 1.460 7.965 1.750 ;
        RECT 9.555 2.075 9.765 2.365 ;
        RECT 7.335 2.495 7.545 2.785 ;
        RECT 14.115 2.495 14.325 2.785 ;
        RECT 15.915 1.615 16.125 1.905 ;
        RECT 1.360 4.420 1.520 6.920 ;
        RECT 3.040 4.420 3.200 6.920 ;
        RECT 6.520 4.420 6.680 6.920 ;
        RECT 7.360 4.420 7.520 6.920 ;
        RECT 8.200 4.420 8.360 6.920 ;
        RECT 10.000 4.420 10.160 6.920 ;
        RECT 2.595 5.885 2.805 6.315 ;
        RECT 5.235 5.585 5.445 6.015 ;
        RECT 5.235 5.800 5.445 6.040 ;
        RECT 6.075 5.345 6.285 5.775 ;
        RECT 6.915 6.245 7.125 6.675 ;
        RECT 6.915 4.950 7.125 5.380 ;
        RECT 6.915 4.690 7.125 5.165 ;
        RECT 7.755 5.885 7.965 6.315 ;
        RECT 7.755 4.690 7.965 6.100 ;
        RECT 9.555 5.645 9.765 6.075 ;
        RECT 8.200 5.780 9.660 5.940 ;
        RECT 13.275 4.950 13.485 5.380 ;
        RECT 14.115 4.950 14.325 5.380 ;
        RECT 15.915 5.825 16.125 6.255 ;
        RECT 1.335 6.315 1.545 6.605 ;
        RECT 2.595 6.315 2.805 6.605 ;
        RECT 6.915 6.315 7.125 6.605 ;
        RECT 3.015 4.545 3.225 4.835 ;
        RECT 6.915 4.545 7.125 4.835 ;
        RECT 7.755 4.545 7.965 4.835 ;
        RECT 5.235 5.895 5.445 6.185 ;
        RECT 15.915 5.895 16.125 6.185 ;
        RECT 6.075 5.415 6.285 5.705 ;
        RECT 9.975 5.415 10.185 5.705 ;
        RECT 6.495 4.965 6.705 5.255 ;
        RECT 7.335 4.965 7.545 5.255 ;
        RECT 13.275 4.965 13.485 5.255 ;
        RECT 14.115 4.965 14.325 5.255 ;
      LAYER Metal2 ;
        RECT 8.135 3.050 11.185 3.250 ;
        RECT 6.875 0.980 11.665 1.180 ;
        RECT 4.355 1.000 5.485 1.200 ;
        RECT 4.775 2.540 6.745 2.740 ;
        RECT 6.875 1.505 8.005 1.705 ;
        RECT 9.515 2.120 14.785 2.320 ;
        RECT 7.295 2.540 14.365 2.740 ;
        RECT 13.235 1.660 16.165 1.860 ;
        RECT 1.295 6.360 7.165 6.560 ;
        RECT 2.975 4.590 8.005 4.790 ;
        RECT 5.195 5.940 16.165 6.140 ;
        RECT 6.035 5.460 10.225 5.660 ;
        RECT 4.775 5.010 6.745 5.210 ;
        RECT 7.295 5.010 14.365 5.210 ;
  END
END skaff_dfre_1

END LIBRARY
