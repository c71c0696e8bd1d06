VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

SITE CoreSiteHV3v3
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.620 ;
END CoreSiteHV3v3

MACRO dotaper_buf_hv_1
  CLASS CORE ;
  FOREIGN dotaper_buf_hv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.440000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.570 1.510 0.870 1.810 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.088000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.990 2.115 2.210 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 2.400 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.495 4.300 0.945 4.480 ;
        RECT 1.325 4.300 1.775 4.480 ;
        RECT 0.495 1.400 0.945 2.200 ;
        RECT 1.325 1.810 1.775 2.200 ;
        RECT 1.155 1.510 1.775 1.810 ;
        RECT 1.325 1.400 1.775 1.510 ;
        RECT 0.495 0.120 0.945 0.300 ;
        RECT 1.325 0.120 1.775 0.300 ;
      LAYER Metal1 ;
        RECT 0.225 2.210 0.385 4.220 ;
        RECT 1.055 2.390 1.215 4.400 ;
        RECT 1.885 2.210 2.045 4.220 ;
        RECT 0.155 1.990 1.455 2.210 ;
        RECT 0.225 0.400 0.385 1.990 ;
        RECT 1.155 1.510 1.455 1.990 ;
        RECT 1.055 0.220 1.215 1.330 ;
        RECT 1.885 0.400 2.045 1.990 ;
  END
END dotaper_buf_hv_1

MACRO dotaper_buf_hv_16
  CLASS CORE ;
  FOREIGN dotaper_buf_hv_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.280 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.760000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.530 1.510 2.310 1.810 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 9.728000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.305 1.990 16.225 2.210 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 17.280 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 17.280 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.495 4.300 0.945 4.480 ;
        RECT 1.325 4.300 1.775 4.480 ;
        RECT 2.155 4.300 2.605 4.480 ;
        RECT 2.985 4.300 3.435 4.480 ;
        RECT 3.815 4.300 4.265 4.480 ;
        RECT 4.645 4.300 5.095 4.480 ;
        RECT 5.475 4.300 5.925 4.480 ;
        RECT 6.305 4.300 6.755 4.480 ;
        RECT 7.135 4.300 7.585 4.480 ;
        RECT 7.965 4.300 8.415 4.480 ;
        RECT 8.795 4.300 9.245 4.480 ;
        RECT 9.625 4.300 10.075 4.480 ;
        RECT 10.455 4.300 10.905 4.480 ;
        RECT 11.285 4.300 11.735 4.480 ;
        RECT 12.115 4.300 12.565 4.480 ;
        RECT 12.945 4.300 13.395 4.480 ;
        RECT 13.775 4.300 14.225 4.480 ;
        RECT 14.605 4.300 15.055 4.480 ;
        RECT 15.435 4.300 15.885 4.480 ;
        RECT 16.265 4.300 16.715 4.480 ;
        RECT 0.495 1.810 0.945 2.200 ;
        RECT 1.325 1.810 1.775 2.200 ;
        RECT 2.155 1.810 2.605 2.200 ;
        RECT 2.985 1.810 3.435 2.200 ;
        RECT 3.815 1.810 4.265 2.200 ;
        RECT 4.645 1.810 5.095 2.200 ;
        RECT 5.475 1.810 5.925 2.200 ;
        RECT 6.305 1.810 6.755 2.200 ;
        RECT 7.135 1.810 7.585 2.200 ;
        RECT 7.965 1.810 8.415 2.200 ;
        RECT 8.795 1.810 9.245 2.200 ;
        RECT 9.625 1.810 10.075 2.200 ;
        RECT 10.455 1.810 10.905 2.200 ;
        RECT 11.285 1.810 11.735 2.200 ;
        RECT 12.115 1.810 12.565 2.200 ;
        RECT 12.945 1.810 13.395 2.200 ;
        RECT 13.775 1.810 14.225 2.200 ;
        RECT 14.605 1.810 15.055 2.200 ;
        RECT 15.435 1.810 15.885 2.200 ;
        RECT 16.265 1.810 16.715 2.200 ;
        RECT 0.495 1.510 3.435 1.810 ;
        RECT 3.645 1.510 16.715 1.810 ;
        RECT 0.495 1.400 0.945 1.510 ;
        RECT 1.325 1.400 1.775 1.510 ;
        RECT 2.155 1.400 2.605 1.510 ;
        RECT 2.985 1.400 3.435 1.510 ;
        RECT 3.815 1.400 4.265 1.510 ;
        RECT 4.645 1.400 5.095 1.510 ;
        RECT 5.475 1.400 5.925 1.510 ;
        RECT 6.305 1.400 6.755 1.510 ;
        RECT 7.135 1.400 7.585 1.510 ;
        RECT 7.965 1.400 8.415 1.510 ;
        RECT 8.795 1.400 9.245 1.510 ;
        RECT 9.625 1.400 10.075 1.510 ;
        RECT 10.455 1.400 10.905 1.510 ;
        RECT 11.285 1.400 11.735 1.510 ;
        RECT 12.115 1.400 12.565 1.510 ;
        RECT 12.945 1.400 13.395 1.510 ;
        RECT 13.775 1.400 14.225 1.510 ;
        RECT 14.605 1.400 15.055 1.510 ;
        RECT 15.435 1.400 15.885 1.510 ;
        RECT 16.265 1.400 16.715 1.510 ;
        RECT 0.495 0.120 0.945 0.300 ;
        RECT 1.325 0.120 1.775 0.300 ;
        RECT 2.155 0.120 2.605 0.300 ;
        RECT 2.985 0.120 3.435 0.300 ;
        RECT 3.815 0.120 4.265 0.300 ;
        RECT 4.645 0.120 5.095 0.300 ;
        RECT 5.475 0.120 5.925 0.300 ;
        RECT 6.305 0.120 6.755 0.300 ;
        RECT 7.135 0.120 7.585 0.300 ;
        RECT 7.965 0.120 8.415 0.300 ;
        RECT 8.795 0.120 9.245 0.300 ;
        RECT 9.625 0.120 10.075 0.300 ;
        RECT 10.455 0.120 10.905 0.300 ;
        RECT 11.285 0.120 11.735 0.300 ;
        RECT 12.115 0.120 12.565 0.300 ;
        RECT 12.945 0.120 13.395 0.300 ;
        RECT 13.775 0.120 14.225 0.300 ;
        RECT 14.605 0.120 15.055 0.300 ;
        RECT 15.435 0.120 15.885 0.300 ;
        RECT 16.265 0.120 16.715 0.300 ;
      LAYER Metal1 ;
        RECT 0.225 2.390 0.385 4.400 ;
        RECT 1.055 2.210 1.215 4.220 ;
        RECT 1.885 2.390 2.045 4.400 ;
        RECT 2.715 2.210 2.875 4.220 ;
        RECT 3.545 2.390 3.705 4.400 ;
        RECT 4.375 2.210 4.535 4.220 ;
        RECT 5.205 2.390 5.365 4.400 ;
        RECT 6.035 2.210 6.195 4.220 ;
        RECT 6.865 2.390 7.025 4.400 ;
        RECT 7.695 2.210 7.855 4.220 ;
        RECT 8.525 2.390 8.685 4.400 ;
        RECT 9.355 2.210 9.515 4.220 ;
        RECT 10.185 2.390 10.345 4.400 ;
        RECT 11.015 2.210 11.175 4.220 ;
        RECT 11.845 2.390 12.005 4.400 ;
        RECT 12.675 2.210 12.835 4.220 ;
        RECT 13.505 2.390 13.665 4.400 ;
        RECT 14.335 2.210 14.495 4.220 ;
        RECT 15.165 2.390 15.325 4.400 ;
        RECT 15.995 2.210 16.155 4.220 ;
        RECT 16.825 2.390 16.985 4.400 ;
        RECT 0.985 1.990 3.945 2.210 ;
        RECT 0.570 1.510 0.870 1.810 ;
        RECT 0.225 0.220 0.385 1.330 ;
        RECT 1.055 0.400 1.215 1.990 ;
        RECT 1.885 0.220 2.045 1.330 ;
        RECT 2.715 0.400 2.875 1.990 ;
        RECT 3.645 1.510 3.945 1.990 ;
        RECT 3.545 0.220 3.705 1.330 ;
        RECT 4.375 0.400 4.535 1.990 ;
        RECT 5.205 0.220 5.365 1.330 ;
        RECT 6.035 0.400 6.195 1.990 ;
        RECT 6.865 0.220 7.025 1.330 ;
        RECT 7.695 0.400 7.855 1.990 ;
        RECT 8.525 0.220 8.685 1.330 ;
        RECT 9.355 0.400 9.515 1.990 ;
        RECT 10.185 0.220 10.345 1.330 ;
        RECT 11.015 0.400 11.175 1.990 ;
        RECT 11.845 0.220 12.005 1.330 ;
        RECT 12.675 0.400 12.835 1.990 ;
        RECT 13.505 0.220 13.665 1.330 ;
        RECT 14.335 0.400 14.495 1.990 ;
        RECT 15.165 0.220 15.325 1.330 ;
        RECT 15.995 0.400 16.155 1.990 ;
        RECT 16.825 0.220 16.985 1.330 ;
  END
END dotaper_buf_hv_16

MACRO dotaper_buf_hv_2
  CLASS CORE ;
  FOREIGN dotaper_buf_hv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.440000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.570 1.510 0.870 1.810 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.216000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.990 2.115 2.210 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 3.360 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.495 4.300 0.945 4.480 ;
        RECT 1.325 4.300 1.775 4.480 ;
        RECT 2.155 4.300 2.605 4.480 ;
        RECT 0.495 1.400 0.945 2.200 ;
        RECT 1.325 1.810 1.775 2.200 ;
        RECT 2.155 1.810 2.605 2.200 ;
        RECT 1.155 1.510 2.605 1.810 ;
        RECT 1.325 1.400 1.775 1.510 ;
        RECT 2.155 1.400 2.605 1.510 ;
        RECT 0.495 0.120 0.945 0.300 ;
        RECT 1.325 0.120 1.775 0.300 ;
        RECT 2.155 0.120 2.605 0.300 ;
      LAYER Metal1 ;
        RECT 0.225 2.210 0.385 4.220 ;
        RECT 1.055 2.390 1.215 4.400 ;
        RECT 1.885 2.210 2.045 4.220 ;
        RECT 2.715 2.390 2.875 4.400 ;
        RECT 0.155 1.990 1.455 2.210 ;
        RECT 0.225 0.400 0.385 1.990 ;
        RECT 1.155 1.510 1.455 1.990 ;
        RECT 1.055 0.220 1.215 1.330 ;
        RECT 1.885 0.400 2.045 1.990 ;
        RECT 2.715 0.220 2.875 1.330 ;
  END
END dotaper_buf_hv_2

MACRO dotaper_buf_hv_4
  CLASS CORE ;
  FOREIGN dotaper_buf_hv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.440000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.570 1.510 0.870 1.810 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.432000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.990 3.775 2.210 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 4.800 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.495 4.300 0.945 4.480 ;
        RECT 1.325 4.300 1.775 4.480 ;
        RECT 2.155 4.300 2.605 4.480 ;
        RECT 2.985 4.300 3.435 4.480 ;
        RECT 3.815 4.300 4.265 4.480 ;
        RECT 0.495 1.400 0.945 2.200 ;
        RECT 1.325 1.810 1.775 2.200 ;
        RECT 2.155 1.810 2.605 2.200 ;
        RECT 2.985 1.810 3.435 2.200 ;
        RECT 3.815 1.810 4.265 2.200 ;
        RECT 1.155 1.510 4.265 1.810 ;
        RECT 1.325 1.400 1.775 1.510 ;
        RECT 2.155 1.400 2.605 1.510 ;
        RECT 2.985 1.400 3.435 1.510 ;
        RECT 3.815 1.400 4.265 1.510 ;
        RECT 0.495 0.120 0.945 0.300 ;
        RECT 1.325 0.120 1.775 0.300 ;
        RECT 2.155 0.120 2.605 0.300 ;
        RECT 2.985 0.120 3.435 0.300 ;
        RECT 3.815 0.120 4.265 0.300 ;
      LAYER Metal1 ;
        RECT 0.225 2.210 0.385 4.220 ;
        RECT 1.055 2.390 1.215 4.400 ;
        RECT 1.885 2.210 2.045 4.220 ;
        RECT 2.715 2.390 2.875 4.400 ;
        RECT 3.545 2.210 3.705 4.220 ;
        RECT 4.375 2.390 4.535 4.400 ;
        RECT 0.155 1.990 1.455 2.210 ;
        RECT 0.225 0.400 0.385 1.990 ;
        RECT 1.155 1.510 1.455 1.990 ;
        RECT 1.055 0.220 1.215 1.330 ;
        RECT 1.885 0.400 2.045 1.990 ;
        RECT 2.715 0.220 2.875 1.330 ;
        RECT 3.545 0.400 3.705 1.990 ;
        RECT 4.375 0.220 4.535 1.330 ;
  END
END dotaper_buf_hv_4

MACRO dotaper_buf_hv_8
  CLASS CORE ;
  FOREIGN dotaper_buf_hv_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.120 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.880000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.570 1.510 0.870 1.810 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 4.864000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.645 1.990 7.925 2.210 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 9.120 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.120 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.495 4.300 0.945 4.480 ;
        RECT 1.325 4.300 1.775 4.480 ;
        RECT 2.155 4.300 2.605 4.480 ;
        RECT 2.985 4.300 3.435 4.480 ;
        RECT 3.815 4.300 4.265 4.480 ;
        RECT 4.645 4.300 5.095 4.480 ;
        RECT 5.475 4.300 5.925 4.480 ;
        RECT 6.305 4.300 6.755 4.480 ;
        RECT 7.135 4.300 7.585 4.480 ;
        RECT 7.965 4.300 8.415 4.480 ;
        RECT 0.495 1.810 0.945 2.200 ;
        RECT 1.325 1.810 1.775 2.200 ;
        RECT 2.155 1.810 2.605 2.200 ;
        RECT 2.985 1.810 3.435 2.200 ;
        RECT 3.815 1.810 4.265 2.200 ;
        RECT 4.645 1.810 5.095 2.200 ;
        RECT 5.475 1.810 5.925 2.200 ;
        RECT 6.305 1.810 6.755 2.200 ;
        RECT 7.135 1.810 7.585 2.200 ;
        RECT 7.965 1.810 8.415 2.200 ;
        RECT 0.495 1.510 1.775 1.810 ;
        RECT 1.985 1.510 8.415 1.810 ;
        RECT 0.495 1.400 0.945 1.510 ;
        RECT 1.325 1.400 1.775 1.510 ;
        RECT 2.155 1.400 2.605 1.510 ;
        RECT 2.985 1.400 3.435 1.510 ;
        RECT 3.815 1.400 4.265 1.510 ;
        RECT 4.645 1.400 5.095 1.510 ;
        RECT 5.475 1.400 5.925 1.510 ;
        RECT 6.305 1.400 6.755 1.510 ;
        RECT 7.135 1.400 7.585 1.510 ;
        RECT 7.965 1.400 8.415 1.510 ;
        RECT 0.495 0.120 0.945 0.300 ;
        RECT 1.325 0.120 1.775 0.300 ;
        RECT 2.155 0.120 2.605 0.300 ;
        RECT 2.985 0.120 3.435 0.300 ;
        RECT 3.815 0.120 4.265 0.300 ;
        RECT 4.645 0.120 5.095 0.300 ;
        RECT 5.475 0.120 5.925 0.300 ;
        RECT 6.305 0.120 6.755 0.300 ;
        RECT 7.135 0.120 7.585 0.300 ;
        RECT 7.965 0.120 8.415 0.300 ;
      LAYER Metal1 ;
        RECT 0.225 2.390 0.385 4.400 ;
        RECT 1.055 2.210 1.215 4.220 ;
        RECT 1.885 2.390 2.045 4.400 ;
        RECT 2.715 2.210 2.875 4.220 ;
        RECT 3.545 2.390 3.705 4.400 ;
        RECT 4.375 2.210 4.535 4.220 ;
        RECT 5.205 2.390 5.365 4.400 ;
        RECT 6.035 2.210 6.195 4.220 ;
        RECT 6.865 2.390 7.025 4.400 ;
        RECT 7.695 2.210 7.855 4.220 ;
        RECT 8.525 2.390 8.685 4.400 ;
        RECT 0.985 1.990 2.285 2.210 ;
        RECT 0.225 0.220 0.385 1.330 ;
        RECT 1.055 0.400 1.215 1.990 ;
        RECT 1.985 1.510 2.285 1.990 ;
        RECT 1.885 0.220 2.045 1.330 ;
        RECT 2.715 0.400 2.875 1.990 ;
        RECT 3.545 0.220 3.705 1.330 ;
        RECT 4.375 0.400 4.535 1.990 ;
        RECT 5.205 0.220 5.365 1.330 ;
        RECT 6.035 0.400 6.195 1.990 ;
        RECT 6.865 0.220 7.025 1.330 ;
        RECT 7.695 0.400 7.855 1.990 ;
        RECT 8.525 0.220 8.685 1.330 ;
  END
END dotaper_buf_hv_8

MACRO dotaper_decap_hv_16
  CLASS CORE ;
  FOREIGN dotaper_decap_hv_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 7.680 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.680 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 1.540 4.300 1.990 4.480 ;
        RECT 2.370 4.300 2.820 4.480 ;
        RECT 3.200 4.300 3.650 4.480 ;
        RECT 4.030 4.300 4.480 4.480 ;
        RECT 4.860 4.300 5.310 4.480 ;
        RECT 5.690 4.300 6.140 4.480 ;
        RECT 6.520 4.300 6.970 4.480 ;
        RECT 0.370 2.100 0.670 2.300 ;
        RECT 1.540 2.100 1.990 2.200 ;
        RECT 2.370 2.100 2.820 2.200 ;
        RECT 3.200 2.100 3.650 2.200 ;
        RECT 4.030 2.100 4.480 2.200 ;
        RECT 4.860 2.100 5.310 2.200 ;
        RECT 5.690 2.100 6.140 2.200 ;
        RECT 6.520 2.100 6.970 2.200 ;
        RECT 0.370 1.900 6.970 2.100 ;
        RECT 0.710 1.500 7.310 1.700 ;
        RECT 0.710 1.400 1.160 1.500 ;
        RECT 1.540 1.400 1.990 1.500 ;
        RECT 2.370 1.400 2.820 1.500 ;
        RECT 3.200 1.400 3.650 1.500 ;
        RECT 4.030 1.400 4.480 1.500 ;
        RECT 4.860 1.400 5.310 1.500 ;
        RECT 5.690 1.400 6.140 1.500 ;
        RECT 7.010 1.300 7.310 1.500 ;
        RECT 0.710 0.120 1.160 0.300 ;
        RECT 1.540 0.120 1.990 0.300 ;
        RECT 2.370 0.120 2.820 0.300 ;
        RECT 3.200 0.120 3.650 0.300 ;
        RECT 4.030 0.120 4.480 0.300 ;
        RECT 4.860 0.120 5.310 0.300 ;
        RECT 5.690 0.120 6.140 0.300 ;
      LAYER Metal1 ;
        RECT 1.270 2.390 1.430 4.400 ;
        RECT 2.100 2.390 2.260 4.400 ;
        RECT 2.930 2.390 3.090 4.400 ;
        RECT 3.760 2.390 3.920 4.400 ;
        RECT 4.590 2.390 4.750 4.400 ;
        RECT 5.420 2.390 5.580 4.400 ;
        RECT 6.250 2.390 6.410 4.400 ;
        RECT 0.440 0.220 0.600 2.280 ;
        RECT 1.270 0.220 1.430 1.330 ;
        RECT 2.100 0.220 2.260 1.330 ;
        RECT 2.930 0.220 3.090 1.330 ;
        RECT 3.760 0.220 3.920 1.330 ;
        RECT 4.590 0.220 4.750 1.330 ;
        RECT 5.420 0.220 5.580 1.330 ;
        RECT 6.250 0.220 6.410 1.330 ;
        RECT 7.080 1.320 7.240 4.400 ;
  END
END dotaper_decap_hv_16

MACRO dotaper_decap_hv_9
  CLASS CORE ;
  FOREIGN dotaper_decap_hv_9 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 4.320 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 1.520 4.300 1.970 4.480 ;
        RECT 2.350 4.300 2.800 4.480 ;
        RECT 3.180 4.300 3.630 4.480 ;
        RECT 0.350 2.100 0.650 2.300 ;
        RECT 1.520 2.100 1.970 2.200 ;
        RECT 2.350 2.100 2.800 2.200 ;
        RECT 3.180 2.100 3.630 2.200 ;
        RECT 0.350 1.900 3.630 2.100 ;
        RECT 0.690 1.500 3.970 1.700 ;
        RECT 0.690 1.400 1.140 1.500 ;
        RECT 1.520 1.400 1.970 1.500 ;
        RECT 2.350 1.400 2.800 1.500 ;
        RECT 3.670 1.300 3.970 1.500 ;
        RECT 0.690 0.120 1.140 0.300 ;
        RECT 1.520 0.120 1.970 0.300 ;
        RECT 2.350 0.120 2.800 0.300 ;
      LAYER Metal1 ;
        RECT 1.250 2.390 1.410 4.400 ;
        RECT 2.080 2.390 2.240 4.400 ;
        RECT 2.910 2.390 3.070 4.400 ;
        RECT 0.420 0.220 0.580 2.280 ;
        RECT 1.250 0.220 1.410 1.330 ;
        RECT 2.080 0.220 2.240 1.330 ;
        RECT 2.910 0.220 3.070 1.330 ;
        RECT 3.740 1.320 3.900 4.400 ;
  END
END dotaper_decap_hv_9

MACRO dotaper_dly_hv_1
  CLASS CORE ;
  FOREIGN dotaper_dly_hv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 6.400000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.570 1.510 2.310 1.810 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.088000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.365 1.990 3.665 2.210 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 3.840 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.495 4.300 2.495 4.480 ;
        RECT 2.875 4.300 3.325 4.480 ;
        RECT 0.495 1.400 2.495 2.200 ;
        RECT 2.875 1.810 3.325 2.200 ;
        RECT 2.705 1.510 3.325 1.810 ;
        RECT 2.875 1.400 3.325 1.510 ;
        RECT 0.495 0.120 2.495 0.300 ;
        RECT 2.875 0.120 3.325 0.300 ;
      LAYER Metal1 ;
        RECT 0.225 2.210 0.385 4.220 ;
        RECT 2.605 2.390 2.765 4.400 ;
        RECT 3.435 2.210 3.595 4.220 ;
        RECT 0.155 1.990 3.005 2.210 ;
        RECT 0.225 0.400 0.385 1.990 ;
        RECT 2.705 1.510 3.005 1.990 ;
        RECT 2.605 0.220 2.765 1.330 ;
        RECT 3.435 0.400 3.595 1.990 ;
  END
END dotaper_dly_hv_1

MACRO dotaper_dly_hv_2
  CLASS CORE ;
  FOREIGN dotaper_dly_hv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.160 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 6.400000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.570 1.510 2.310 1.810 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.088000 ;
    PORT
      LAYER Metal1 ;
        RECT 7.595 1.990 7.895 2.210 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 8.160 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.160 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.495 4.300 2.495 4.480 ;
        RECT 2.875 4.300 3.325 4.480 ;
        RECT 4.215 4.300 6.215 4.480 ;
        RECT 7.105 4.300 7.555 4.480 ;
        RECT 0.495 1.400 2.495 2.200 ;
        RECT 2.875 1.810 3.325 2.200 ;
        RECT 4.215 1.810 6.215 2.200 ;
        RECT 7.105 1.810 7.555 2.200 ;
        RECT 2.705 1.510 3.325 1.810 ;
        RECT 4.045 1.510 6.215 1.810 ;
        RECT 6.935 1.510 7.555 1.810 ;
        RECT 2.875 1.400 3.325 1.510 ;
        RECT 4.215 1.400 6.215 1.510 ;
        RECT 7.105 1.400 7.555 1.510 ;
        RECT 0.495 0.120 2.495 0.300 ;
        RECT 2.875 0.120 3.325 0.300 ;
        RECT 4.215 0.120 6.215 0.300 ;
        RECT 7.105 0.120 7.555 0.300 ;
      LAYER Metal1 ;
        RECT 0.225 2.210 0.385 4.220 ;
        RECT 2.605 2.390 2.765 4.400 ;
        RECT 3.435 2.210 3.595 4.220 ;
        RECT 3.945 2.390 4.105 4.400 ;
        RECT 6.325 2.210 6.485 4.220 ;
        RECT 6.835 2.390 6.995 4.400 ;
        RECT 7.665 2.210 7.825 4.220 ;
        RECT 0.155 1.990 3.005 2.210 ;
        RECT 3.365 1.990 4.345 2.210 ;
        RECT 6.255 1.990 7.235 2.210 ;
        RECT 0.225 0.400 0.385 1.990 ;
        RECT 2.705 1.510 3.005 1.990 ;
        RECT 2.605 0.220 2.765 1.330 ;
        RECT 3.435 0.400 3.595 1.990 ;
        RECT 4.045 1.510 4.345 1.990 ;
        RECT 3.945 0.220 4.105 1.330 ;
        RECT 6.325 0.400 6.485 1.990 ;
        RECT 6.935 1.510 7.235 1.990 ;
        RECT 6.835 0.220 6.995 1.330 ;
        RECT 7.665 0.400 7.825 1.990 ;
  END
END dotaper_dly_hv_2

MACRO dotaper_dly_hv_3
  CLASS CORE ;
  FOREIGN dotaper_dly_hv_3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.480 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 6.400000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.570 1.510 2.310 1.810 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.088000 ;
    PORT
      LAYER Metal1 ;
        RECT 11.825 1.990 12.125 2.210 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 12.480 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.480 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.495 4.300 2.495 4.480 ;
        RECT 2.875 4.300 3.325 4.480 ;
        RECT 4.215 4.300 6.215 4.480 ;
        RECT 7.105 4.300 7.555 4.480 ;
        RECT 8.445 4.300 10.445 4.480 ;
        RECT 11.335 4.300 11.785 4.480 ;
        RECT 0.495 1.400 2.495 2.200 ;
        RECT 2.875 1.810 3.325 2.200 ;
        RECT 4.215 1.810 6.215 2.200 ;
        RECT 7.105 1.810 7.555 2.200 ;
        RECT 8.445 1.810 10.445 2.200 ;
        RECT 11.335 1.810 11.785 2.200 ;
        RECT 2.705 1.510 3.325 1.810 ;
        RECT 4.045 1.510 6.215 1.810 ;
        RECT 6.935 1.510 7.555 1.810 ;
        RECT 8.275 1.510 10.445 1.810 ;
        RECT 11.165 1.510 11.785 1.810 ;
        RECT 2.875 1.400 3.325 1.510 ;
        RECT 4.215 1.400 6.215 1.510 ;
        RECT 7.105 1.400 7.555 1.510 ;
        RECT 8.445 1.400 10.445 1.510 ;
        RECT 11.335 1.400 11.785 1.510 ;
        RECT 0.495 0.120 2.495 0.300 ;
        RECT 2.875 0.120 3.325 0.300 ;
        RECT 4.215 0.120 6.215 0.300 ;
        RECT 7.105 0.120 7.555 0.300 ;
        RECT 8.445 0.120 10.445 0.300 ;
        RECT 11.335 0.120 11.785 0.300 ;
      LAYER Metal1 ;
        RECT 0.225 2.210 0.385 4.220 ;
        RECT 2.605 2.390 2.765 4.400 ;
        RECT 3.435 2.210 3.595 4.220 ;
        RECT 3.945 2.390 4.105 4.400 ;
        RECT 6.325 2.210 6.485 4.220 ;
        RECT 6.835 2.390 6.995 4.400 ;
        RECT 7.665 2.210 7.825 4.220 ;
        RECT 8.175 2.390 8.335 4.400 ;
        RECT 10.555 2.210 10.715 4.220 ;
        RECT 11.065 2.390 11.225 4.400 ;
        RECT 11.895 2.210 12.055 4.220 ;
        RECT 0.155 1.990 3.005 2.210 ;
        RECT 3.365 1.990 4.345 2.210 ;
        RECT 6.255 1.990 7.235 2.210 ;
        RECT 7.595 1.990 8.575 2.210 ;
        RECT 10.485 1.990 11.465 2.210 ;
        RECT 0.225 0.400 0.385 1.990 ;
        RECT 2.705 1.510 3.005 1.990 ;
        RECT 2.605 0.220 2.765 1.330 ;
        RECT 3.435 0.400 3.595 1.990 ;
        RECT 4.045 1.510 4.345 1.990 ;
        RECT 3.945 0.220 4.105 1.330 ;
        RECT 6.325 0.400 6.485 1.990 ;
        RECT 6.935 1.510 7.235 1.990 ;
        RECT 6.835 0.220 6.995 1.330 ;
        RECT 7.665 0.400 7.825 1.990 ;
        RECT 8.275 1.510 8.575 1.990 ;
        RECT 8.175 0.220 8.335 1.330 ;
        RECT 10.555 0.400 10.715 1.990 ;
        RECT 11.165 1.510 11.465 1.990 ;
        RECT 11.065 0.220 11.225 1.330 ;
        RECT 11.895 0.400 12.055 1.990 ;
  END
END dotaper_dly_hv_3

MACRO dotaper_dly_hv_4
  CLASS CORE ;
  FOREIGN dotaper_dly_hv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.800 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 6.400000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.570 1.510 2.310 1.810 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.088000 ;
    PORT
      LAYER Metal1 ;
        RECT 16.055 1.990 16.355 2.210 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 16.800 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 16.800 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.495 4.300 2.495 4.480 ;
        RECT 2.875 4.300 3.325 4.480 ;
        RECT 4.215 4.300 6.215 4.480 ;
        RECT 7.105 4.300 7.555 4.480 ;
        RECT 8.445 4.300 10.445 4.480 ;
        RECT 11.335 4.300 11.785 4.480 ;
        RECT 12.675 4.300 14.675 4.480 ;
        RECT 15.565 4.300 16.015 4.480 ;
        RECT 0.495 1.400 2.495 2.200 ;
        RECT 2.875 1.810 3.325 2.200 ;
        RECT 4.215 1.810 6.215 2.200 ;
        RECT 7.105 1.810 7.555 2.200 ;
        RECT 8.445 1.810 10.445 2.200 ;
        RECT 11.335 1.810 11.785 2.200 ;
        RECT 12.675 1.810 14.675 2.200 ;
        RECT 15.565 1.810 16.015 2.200 ;
        RECT 2.705 1.510 3.325 1.810 ;
        RECT 4.045 1.510 6.215 1.810 ;
        RECT 6.935 1.510 7.555 1.810 ;
        RECT 8.275 1.510 10.445 1.810 ;
        RECT 11.165 1.510 11.785 1.810 ;
        RECT 12.505 1.510 14.675 1.810 ;
        RECT 15.395 1.510 16.015 1.810 ;
        RECT 2.875 1.400 3.325 1.510 ;
        RECT 4.215 1.400 6.215 1.510 ;
        RECT 7.105 1.400 7.555 1.510 ;
        RECT 8.445 1.400 10.445 1.510 ;
        RECT 11.335 1.400 11.785 1.510 ;
        RECT 12.675 1.400 14.675 1.510 ;
        RECT 15.565 1.400 16.015 1.510 ;
        RECT 0.495 0.120 2.495 0.300 ;
        RECT 2.875 0.120 3.325 0.300 ;
        RECT 4.215 0.120 6.215 0.300 ;
        RECT 7.105 0.120 7.555 0.300 ;
        RECT 8.445 0.120 10.445 0.300 ;
        RECT 11.335 0.120 11.785 0.300 ;
        RECT 12.675 0.120 14.675 0.300 ;
        RECT 15.565 0.120 16.015 0.300 ;
      LAYER Metal1 ;
        RECT 0.225 2.210 0.385 4.220 ;
        RECT 2.605 2.390 2.765 4.400 ;
        RECT 3.435 2.210 3.595 4.220 ;
        RECT 3.945 2.390 4.105 4.400 ;
        RECT 6.325 2.210 6.485 4.220 ;
        RECT 6.835 2.390 6.995 4.400 ;
        RECT 7.665 2.210 7.825 4.220 ;
        RECT 8.175 2.390 8.335 4.400 ;
        RECT 10.555 2.210 10.715 4.220 ;
        RECT 11.065 2.390 11.225 4.400 ;
        RECT 11.895 2.210 12.055 4.220 ;
        RECT 12.405 2.390 12.565 4.400 ;
        RECT 14.785 2.210 14.945 4.220 ;
        RECT 15.295 2.390 15.455 4.400 ;
        RECT 16.125 2.210 16.285 4.220 ;
        RECT 0.155 1.990 3.005 2.210 ;
        RECT 3.365 1.990 4.345 2.210 ;
        RECT 6.255 1.990 7.235 2.210 ;
        RECT 7.595 1.990 8.575 2.210 ;
        RECT 10.485 1.990 11.465 2.210 ;
        RECT 11.825 1.990 12.805 2.210 ;
        RECT 14.715 1.990 15.695 2.210 ;
        RECT 0.225 0.400 0.385 1.990 ;
        RECT 2.705 1.510 3.005 1.990 ;
        RECT 2.605 0.220 2.765 1.330 ;
        RECT 3.435 0.400 3.595 1.990 ;
        RECT 4.045 1.510 4.345 1.990 ;
        RECT 3.945 0.220 4.105 1.330 ;
        RECT 6.325 0.400 6.485 1.990 ;
        RECT 6.935 1.510 7.235 1.990 ;
        RECT 6.835 0.220 6.995 1.330 ;
        RECT 7.665 0.400 7.825 1.990 ;
        RECT 8.275 1.510 8.575 1.990 ;
        RECT 8.175 0.220 8.335 1.330 ;
        RECT 10.555 0.400 10.715 1.990 ;
        RECT 11.165 1.510 11.465 1.990 ;
        RECT 11.065 0.220 11.225 1.330 ;
        RECT 11.895 0.400 12.055 1.990 ;
        RECT 12.505 1.510 12.805 1.990 ;
        RECT 12.405 0.220 12.565 1.330 ;
        RECT 14.785 0.400 14.945 1.990 ;
        RECT 15.395 1.510 15.695 1.990 ;
        RECT 15.295 0.220 15.455 1.330 ;
        RECT 16.125 0.400 16.285 1.990 ;
  END
END dotaper_dly_hv_4

MACRO dotaper_dlygate_hv
  CLASS CORE ;
  FOREIGN dotaper_dlygate_hv ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.160 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.440000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.570 1.510 0.870 1.810 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.088000 ;
    PORT
      LAYER Metal1 ;
        RECT 7.595 1.990 7.895 2.210 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 8.160 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.160 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.495 4.300 0.945 4.480 ;
        RECT 1.325 4.300 3.325 4.480 ;
        RECT 4.215 4.300 6.215 4.480 ;
        RECT 7.105 4.300 7.555 4.480 ;
        RECT 0.495 1.400 0.945 2.200 ;
        RECT 1.325 1.810 3.325 2.200 ;
        RECT 4.215 1.810 6.215 2.200 ;
        RECT 7.105 1.810 7.555 2.200 ;
        RECT 1.155 1.510 3.325 1.810 ;
        RECT 4.045 1.510 6.215 1.810 ;
        RECT 6.935 1.510 7.555 1.810 ;
        RECT 1.325 1.400 3.325 1.510 ;
        RECT 4.215 1.400 6.215 1.510 ;
        RECT 7.105 1.400 7.555 1.510 ;
        RECT 0.495 0.120 0.945 0.300 ;
        RECT 1.325 0.120 3.325 0.300 ;
        RECT 4.215 0.120 6.215 0.300 ;
        RECT 7.105 0.120 7.555 0.300 ;
      LAYER Metal1 ;
        RECT 0.225 2.210 0.385 4.220 ;
        RECT 1.055 2.390 1.215 4.400 ;
        RECT 3.435 2.210 3.595 4.220 ;
        RECT 3.945 2.390 4.105 4.400 ;
        RECT 6.325 2.210 6.485 4.220 ;
        RECT 6.835 2.390 6.995 4.400 ;
        RECT 7.665 2.210 7.825 4.220 ;
        RECT 0.155 1.990 1.455 2.210 ;
        RECT 3.365 1.990 4.345 2.210 ;
        RECT 6.255 1.990 7.235 2.210 ;
        RECT 0.225 0.400 0.385 1.990 ;
        RECT 1.155 1.510 1.455 1.990 ;
        RECT 1.055 0.220 1.215 1.330 ;
        RECT 3.435 0.400 3.595 1.990 ;
        RECT 4.045 1.510 4.345 1.990 ;
        RECT 3.945 0.220 4.105 1.330 ;
        RECT 6.325 0.400 6.485 1.990 ;
        RECT 6.935 1.510 7.235 1.990 ;
        RECT 6.835 0.220 6.995 1.330 ;
        RECT 7.665 0.400 7.825 1.990 ;
  END
END dotaper_dlygate_hv

MACRO dotaper_fill_hv_1
  CLASS CORE SPACER ;
  FOREIGN dotaper_fill_hv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 0.480 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.480 0.220 ;
    END
  END VSS
END dotaper_fill_hv_1

MACRO dotaper_fill_hv_2
  CLASS CORE SPACER ;
  FOREIGN dotaper_fill_hv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 0.960 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
END dotaper_fill_hv_2

MACRO dotaper_fill_hv_4
  CLASS CORE SPACER ;
  FOREIGN dotaper_fill_hv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 1.920 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
END dotaper_fill_hv_4

MACRO dotaper_inv_hv_1
  CLASS CORE ;
  FOREIGN dotaper_inv_hv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.440000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.570 1.510 0.870 1.810 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.088000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.050 0.400 1.350 4.220 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 1.440 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.495 4.300 0.945 4.480 ;
        RECT 0.495 1.400 0.945 2.200 ;
        RECT 0.495 0.120 0.945 0.300 ;
      LAYER Metal1 ;
        RECT 0.225 2.390 0.385 4.400 ;
        RECT 0.225 0.220 0.385 1.330 ;
  END
END dotaper_inv_hv_1

MACRO dotaper_inv_hv_16
  CLASS CORE ;
  FOREIGN dotaper_inv_hv_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.920 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 23.039999 ;
    PORT
      LAYER Metal1 ;
        RECT 6.810 1.510 7.110 1.810 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 9.728000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.000 1.990 12.920 2.210 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 13.920 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 13.920 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.510 4.300 0.960 4.480 ;
        RECT 1.340 4.300 1.790 4.480 ;
        RECT 2.170 4.300 2.620 4.480 ;
        RECT 3.000 4.300 3.450 4.480 ;
        RECT 3.830 4.300 4.280 4.480 ;
        RECT 4.660 4.300 5.110 4.480 ;
        RECT 5.490 4.300 5.940 4.480 ;
        RECT 6.320 4.300 6.770 4.480 ;
        RECT 7.150 4.300 7.600 4.480 ;
        RECT 7.980 4.300 8.430 4.480 ;
        RECT 8.810 4.300 9.260 4.480 ;
        RECT 9.640 4.300 10.090 4.480 ;
        RECT 10.470 4.300 10.920 4.480 ;
        RECT 11.300 4.300 11.750 4.480 ;
        RECT 12.130 4.300 12.580 4.480 ;
        RECT 12.960 4.300 13.410 4.480 ;
        RECT 0.510 1.810 0.960 2.200 ;
        RECT 1.340 1.810 1.790 2.200 ;
        RECT 2.170 1.810 2.620 2.200 ;
        RECT 3.000 1.810 3.450 2.200 ;
        RECT 3.830 1.810 4.280 2.200 ;
        RECT 4.660 1.810 5.110 2.200 ;
        RECT 5.490 1.810 5.940 2.200 ;
        RECT 6.320 1.810 6.770 2.200 ;
        RECT 7.150 1.810 7.600 2.200 ;
        RECT 7.980 1.810 8.430 2.200 ;
        RECT 8.810 1.810 9.260 2.200 ;
        RECT 9.640 1.810 10.090 2.200 ;
        RECT 10.470 1.810 10.920 2.200 ;
        RECT 11.300 1.810 11.750 2.200 ;
        RECT 12.130 1.810 12.580 2.200 ;
        RECT 12.960 1.810 13.410 2.200 ;
        RECT 0.510 1.510 13.410 1.810 ;
        RECT 0.510 1.400 0.960 1.510 ;
        RECT 1.340 1.400 1.790 1.510 ;
        RECT 2.170 1.400 2.620 1.510 ;
        RECT 3.000 1.400 3.450 1.510 ;
        RECT 3.830 1.400 4.280 1.510 ;
        RECT 4.660 1.400 5.110 1.510 ;
        RECT 5.490 1.400 5.940 1.510 ;
        RECT 6.320 1.400 6.770 1.510 ;
        RECT 7.150 1.400 7.600 1.510 ;
        RECT 7.980 1.400 8.430 1.510 ;
        RECT 8.810 1.400 9.260 1.510 ;
        RECT 9.640 1.400 10.090 1.510 ;
        RECT 10.470 1.400 10.920 1.510 ;
        RECT 11.300 1.400 11.750 1.510 ;
        RECT 12.130 1.400 12.580 1.510 ;
        RECT 12.960 1.400 13.410 1.510 ;
        RECT 0.510 0.120 0.960 0.300 ;
        RECT 1.340 0.120 1.790 0.300 ;
        RECT 2.170 0.120 2.620 0.300 ;
        RECT 3.000 0.120 3.450 0.300 ;
        RECT 3.830 0.120 4.280 0.300 ;
        RECT 4.660 0.120 5.110 0.300 ;
        RECT 5.490 0.120 5.940 0.300 ;
        RECT 6.320 0.120 6.770 0.300 ;
        RECT 7.150 0.120 7.600 0.300 ;
        RECT 7.980 0.120 8.430 0.300 ;
        RECT 8.810 0.120 9.260 0.300 ;
        RECT 9.640 0.120 10.090 0.300 ;
        RECT 10.470 0.120 10.920 0.300 ;
        RECT 11.300 0.120 11.750 0.300 ;
        RECT 12.130 0.120 12.580 0.300 ;
        RECT 12.960 0.120 13.410 0.300 ;
      LAYER Metal1 ;
        RECT 0.240 2.390 0.400 4.400 ;
        RECT 1.070 2.210 1.230 4.220 ;
        RECT 1.900 2.390 2.060 4.400 ;
        RECT 2.730 2.210 2.890 4.220 ;
        RECT 3.560 2.390 3.720 4.400 ;
        RECT 4.390 2.210 4.550 4.220 ;
        RECT 5.220 2.390 5.380 4.400 ;
        RECT 6.050 2.210 6.210 4.220 ;
        RECT 6.880 2.390 7.040 4.400 ;
        RECT 7.710 2.210 7.870 4.220 ;
        RECT 8.540 2.390 8.700 4.400 ;
        RECT 9.370 2.210 9.530 4.220 ;
        RECT 10.200 2.390 10.360 4.400 ;
        RECT 11.030 2.210 11.190 4.220 ;
        RECT 11.860 2.390 12.020 4.400 ;
        RECT 12.690 2.210 12.850 4.220 ;
        RECT 13.520 2.390 13.680 4.400 ;
        RECT 0.570 1.510 0.870 1.810 ;
        RECT 0.240 0.220 0.400 1.330 ;
        RECT 1.070 0.400 1.230 1.990 ;
        RECT 1.530 1.510 2.310 1.810 ;
        RECT 1.900 0.220 2.060 1.330 ;
        RECT 2.730 0.400 2.890 1.990 ;
        RECT 3.450 1.510 3.750 1.810 ;
        RECT 3.560 0.220 3.720 1.330 ;
        RECT 4.390 0.400 4.550 1.990 ;
        RECT 4.890 1.510 5.670 1.810 ;
        RECT 5.220 0.220 5.380 1.330 ;
        RECT 6.050 0.400 6.210 1.990 ;
        RECT 6.880 0.220 7.040 1.330 ;
        RECT 7.710 0.400 7.870 1.990 ;
        RECT 8.250 1.510 9.030 1.810 ;
        RECT 8.540 0.220 8.700 1.330 ;
        RECT 9.370 0.400 9.530 1.990 ;
        RECT 10.170 1.510 10.470 1.810 ;
        RECT 10.200 0.220 10.360 1.330 ;
        RECT 11.030 0.400 11.190 1.990 ;
        RECT 11.610 1.510 12.390 1.810 ;
        RECT 11.860 0.220 12.020 1.330 ;
        RECT 12.690 0.400 12.850 1.990 ;
        RECT 13.050 1.510 13.350 1.810 ;
        RECT 13.520 0.220 13.680 1.330 ;
  END
END dotaper_inv_hv_16

MACRO dotaper_inv_hv_2
  CLASS CORE ;
  FOREIGN dotaper_inv_hv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.880000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.530 1.510 1.830 1.810 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.216000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.050 1.990 1.350 2.210 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 2.400 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.560 4.300 1.010 4.480 ;
        RECT 1.390 4.300 1.840 4.480 ;
        RECT 0.560 1.810 1.010 2.200 ;
        RECT 1.390 1.810 1.840 2.200 ;
        RECT 0.560 1.510 1.840 1.810 ;
        RECT 0.560 1.400 1.010 1.510 ;
        RECT 1.390 1.400 1.840 1.510 ;
        RECT 0.560 0.120 1.010 0.300 ;
        RECT 1.390 0.120 1.840 0.300 ;
      LAYER Metal1 ;
        RECT 0.290 2.390 0.450 4.400 ;
        RECT 1.120 2.210 1.280 4.220 ;
        RECT 1.950 2.390 2.110 4.400 ;
        RECT 0.570 1.510 0.870 1.810 ;
        RECT 0.290 0.220 0.450 1.330 ;
        RECT 1.120 0.400 1.280 1.990 ;
        RECT 1.950 0.220 2.110 1.330 ;
  END
END dotaper_inv_hv_2

MACRO dotaper_inv_hv_4
  CLASS CORE ;
  FOREIGN dotaper_inv_hv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.760000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.010 1.510 2.310 1.810 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.432000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.180 1.990 3.140 2.210 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 4.320 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.690 4.300 1.140 4.480 ;
        RECT 1.520 4.300 1.970 4.480 ;
        RECT 2.350 4.300 2.800 4.480 ;
        RECT 3.180 4.300 3.630 4.480 ;
        RECT 0.690 1.810 1.140 2.200 ;
        RECT 1.520 1.810 1.970 2.200 ;
        RECT 2.350 1.810 2.800 2.200 ;
        RECT 3.180 1.810 3.630 2.200 ;
        RECT 0.690 1.510 3.630 1.810 ;
        RECT 0.690 1.400 1.140 1.510 ;
        RECT 1.520 1.400 1.970 1.510 ;
        RECT 2.350 1.400 2.800 1.510 ;
        RECT 3.180 1.400 3.630 1.510 ;
        RECT 0.690 0.120 1.140 0.300 ;
        RECT 1.520 0.120 1.970 0.300 ;
        RECT 2.350 0.120 2.800 0.300 ;
        RECT 3.180 0.120 3.630 0.300 ;
      LAYER Metal1 ;
        RECT 0.420 2.390 0.580 4.400 ;
        RECT 1.250 2.210 1.410 4.220 ;
        RECT 2.080 2.390 2.240 4.400 ;
        RECT 2.910 2.210 3.070 4.220 ;
        RECT 3.740 2.390 3.900 4.400 ;
        RECT 0.420 0.220 0.580 1.330 ;
        RECT 1.250 0.400 1.410 1.990 ;
        RECT 2.080 0.220 2.240 1.330 ;
        RECT 2.910 0.400 3.070 1.990 ;
        RECT 3.740 0.220 3.900 1.330 ;
  END
END dotaper_inv_hv_4

MACRO dotaper_inv_hv_8
  CLASS CORE ;
  FOREIGN dotaper_inv_hv_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 11.520000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.450 1.510 4.230 1.810 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 4.864000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.200 1.990 6.480 2.210 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 7.680 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.680 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.710 4.300 1.160 4.480 ;
        RECT 1.540 4.300 1.990 4.480 ;
        RECT 2.370 4.300 2.820 4.480 ;
        RECT 3.200 4.300 3.650 4.480 ;
        RECT 4.030 4.300 4.480 4.480 ;
        RECT 4.860 4.300 5.310 4.480 ;
        RECT 5.690 4.300 6.140 4.480 ;
        RECT 6.520 4.300 6.970 4.480 ;
        RECT 0.710 1.810 1.160 2.200 ;
        RECT 1.540 1.810 1.990 2.200 ;
        RECT 2.370 1.810 2.820 2.200 ;
        RECT 3.200 1.810 3.650 2.200 ;
        RECT 4.030 1.810 4.480 2.200 ;
        RECT 4.860 1.810 5.310 2.200 ;
        RECT 5.690 1.810 6.140 2.200 ;
        RECT 6.520 1.810 6.970 2.200 ;
        RECT 0.710 1.510 6.970 1.810 ;
        RECT 0.710 1.400 1.160 1.510 ;
        RECT 1.540 1.400 1.990 1.510 ;
        RECT 2.370 1.400 2.820 1.510 ;
        RECT 3.200 1.400 3.650 1.510 ;
        RECT 4.030 1.400 4.480 1.510 ;
        RECT 4.860 1.400 5.310 1.510 ;
        RECT 5.690 1.400 6.140 1.510 ;
        RECT 6.520 1.400 6.970 1.510 ;
        RECT 0.710 0.120 1.160 0.300 ;
        RECT 1.540 0.120 1.990 0.300 ;
        RECT 2.370 0.120 2.820 0.300 ;
        RECT 3.200 0.120 3.650 0.300 ;
        RECT 4.030 0.120 4.480 0.300 ;
        RECT 4.860 0.120 5.310 0.300 ;
        RECT 5.690 0.120 6.140 0.300 ;
        RECT 6.520 0.120 6.970 0.300 ;
      LAYER Metal1 ;
        RECT 0.440 2.390 0.600 4.400 ;
        RECT 1.270 2.210 1.430 4.220 ;
        RECT 2.100 2.390 2.260 4.400 ;
        RECT 2.930 2.210 3.090 4.220 ;
        RECT 3.760 2.390 3.920 4.400 ;
        RECT 4.590 2.210 4.750 4.220 ;
        RECT 5.420 2.390 5.580 4.400 ;
        RECT 6.250 2.210 6.410 4.220 ;
        RECT 7.080 2.390 7.240 4.400 ;
        RECT 0.440 0.220 0.600 1.330 ;
        RECT 1.270 0.400 1.430 1.990 ;
        RECT 2.010 1.510 2.310 1.810 ;
        RECT 2.100 0.220 2.260 1.330 ;
        RECT 2.930 0.400 3.090 1.990 ;
        RECT 3.760 0.220 3.920 1.330 ;
        RECT 4.590 0.400 4.750 1.990 ;
        RECT 5.370 1.510 5.670 1.810 ;
        RECT 5.420 0.220 5.580 1.330 ;
        RECT 6.250 0.400 6.410 1.990 ;
        RECT 7.080 0.220 7.240 1.330 ;
  END
END dotaper_inv_hv_8

MACRO dotaper_tap_hv
  CLASS CORE WELLTAP ;
  FOREIGN dotaper_tap_hv ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 0.960 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.250 2.120 0.710 4.400 ;
        RECT 0.250 0.220 0.710 0.700 ;
  END
END dotaper_tap_hv

MACRO dotaper_tiehi_hv
  CLASS CORE ;
  FOREIGN dotaper_tiehi_hv ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.714000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.050 1.990 1.350 4.220 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 1.440 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.495 4.300 0.945 4.480 ;
        RECT 0.495 1.400 0.945 2.200 ;
        RECT 0.495 0.120 0.945 0.300 ;
      LAYER Metal1 ;
        RECT 0.225 2.390 0.385 4.400 ;
        RECT 0.570 1.510 1.350 1.810 ;
        RECT 0.225 0.220 0.385 1.330 ;
        RECT 1.050 0.400 1.350 1.510 ;
  END
END dotaper_tiehi_hv

MACRO dotaper_tielo_hv
  CLASS CORE ;
  FOREIGN dotaper_tielo_hv ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSiteHV3v3 ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.374000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.050 0.400 1.350 1.330 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 1.440 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.495 4.300 0.945 4.480 ;
        RECT 0.495 1.400 0.945 2.200 ;
        RECT 0.495 0.120 0.945 0.300 ;
      LAYER Metal1 ;
        RECT 0.225 2.390 0.385 4.400 ;
        RECT 1.050 1.810 1.350 4.220 ;
        RECT 0.570 1.510 1.350 1.810 ;
        RECT 0.225 0.220 0.385 1.330 ;
  END
END dotaper_tielo_hv

END LIBRARY
