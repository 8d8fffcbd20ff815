VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ebcml_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END ebcml_site

MACRO ebcml_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ebcml_buf_1 0 0 ;
  SIZE 10.56 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ebcml_site ;
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.26 5.44 9.46 7.08 ;
    END
  END A_P
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.74 5.44 9.94 7.08 ;
    END
  END A_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.5 0.675 3.7 3.45 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.02 6.4 3.22 7.125 ;
    END
  END Z_N
  PIN VBN
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.57 10.56 3.99 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 10.56 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.15 0.22 4.31 2.48 ;
      RECT 6.19 0.22 6.35 2.48 ;
      RECT 8.23 0.22 8.39 2.48 ;
      RECT 4.66 0.52 4.82 1.955 ;
      RECT 5.17 0.52 5.33 3.17 ;
      RECT 5.68 0.52 5.84 1.955 ;
      RECT 6.7 0.52 6.86 1.955 ;
      RECT 7.21 0.52 7.37 3.17 ;
      RECT 7.72 0.52 7.88 1.955 ;
      RECT 3.455 0.675 3.745 0.965 ;
      RECT 0.06 0.74 1.45 0.9 ;
      RECT 1.85 0.74 3.455 0.9 ;
      RECT 0.06 0.9 0.3 7.34 ;
      RECT 4.595 1.955 4.885 2.245 ;
      RECT 5.615 1.955 5.905 2.245 ;
      RECT 6.635 1.955 6.925 2.245 ;
      RECT 7.655 1.955 7.945 2.245 ;
      RECT 4.66 2.245 4.82 2.48 ;
      RECT 5.68 2.245 5.84 2.48 ;
      RECT 6.7 2.245 6.86 2.48 ;
      RECT 7.72 2.245 7.88 2.48 ;
      RECT 8.565 2.66 8.855 3 ;
      RECT 4.15 3.17 8.23 3.45 ;
      RECT 8.23 3.17 8.39 5.59 ;
      RECT 4.15 3.45 4.31 5.59 ;
      RECT 5.17 3.45 5.33 5.59 ;
      RECT 6.19 3.45 6.35 5.59 ;
      RECT 7.21 3.45 7.37 5.59 ;
      RECT 4.66 3.63 4.82 4.465 ;
      RECT 5.68 3.63 5.84 4.465 ;
      RECT 6.7 3.63 6.86 4.465 ;
      RECT 7.72 3.63 7.88 4.465 ;
      RECT 4.595 4.465 4.885 4.755 ;
      RECT 5.615 4.465 5.905 4.755 ;
      RECT 6.635 4.465 6.925 4.755 ;
      RECT 7.655 4.465 7.945 4.755 ;
      RECT 4.66 4.755 4.82 5.59 ;
      RECT 5.68 4.755 5.84 5.59 ;
      RECT 6.7 4.755 6.86 5.59 ;
      RECT 7.72 4.755 7.88 5.59 ;
      RECT 6.125 5.78 6.415 6.1 ;
      RECT 4.66 5.81 4.82 6.3 ;
      RECT 7.72 5.81 7.88 6.3 ;
      RECT 9.215 6.295 9.505 6.585 ;
      RECT 4.66 6.3 9.215 6.58 ;
      RECT 0.835 6.835 1.125 7.125 ;
      RECT 0.51 6.9 0.835 7.06 ;
      RECT 1.125 6.9 1.45 7.06 ;
      RECT 1.82 6.9 2.82 7.34 ;
    LAYER Metal2 ;
      RECT 3.455 0.675 3.5 0.965 ;
      RECT 3.7 0.675 3.745 0.965 ;
      RECT 4.595 1.955 4.885 1.96 ;
      RECT 5.615 1.955 5.905 1.96 ;
      RECT 6.635 1.955 6.925 1.96 ;
      RECT 7.655 1.955 7.945 2.245 ;
      RECT 4.595 1.96 7.655 2.24 ;
      RECT 4.595 2.24 4.885 2.245 ;
      RECT 5.615 2.24 5.905 2.245 ;
      RECT 6.635 2.24 6.925 2.245 ;
      RECT 8.565 2.685 8.855 2.975 ;
      RECT 8.61 2.975 8.81 3.635 ;
      RECT 3.7 3.17 6.68 3.45 ;
      RECT 6.68 3.17 6.88 4.465 ;
      RECT 5.66 3.45 5.86 4.465 ;
      RECT 8.565 3.635 8.855 3.925 ;
      RECT 4.595 4.465 4.885 4.755 ;
      RECT 5.615 4.465 5.905 4.755 ;
      RECT 6.635 4.465 6.925 4.755 ;
      RECT 7.655 4.465 7.945 4.755 ;
      RECT 4.64 4.755 4.84 6.8 ;
      RECT 7.7 4.755 7.9 7.08 ;
      RECT 6.125 5.69 6.415 6.19 ;
      RECT 9.695 5.795 9.74 6.085 ;
      RECT 9.94 5.795 9.985 6.085 ;
      RECT 9.215 6.295 9.26 6.585 ;
      RECT 9.46 6.295 9.505 6.585 ;
      RECT 3.22 6.8 7.7 7.08 ;
      RECT 0.835 6.835 3.02 7.125 ;
    LAYER Metal3 ;
      RECT 6.125 5.795 9.985 6.085 ;
  END
END ebcml_buf_1

MACRO ebcml_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ebcml_buf_2 0 0 ;
  SIZE 17.28 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ebcml_site ;
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.98 5.44 16.18 7.08 ;
    END
  END A_P
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.46 5.44 16.66 7.08 ;
    END
  END A_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.9 0.675 6.1 3.45 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.42 6.4 5.62 7.125 ;
    END
  END Z_N
  PIN VBN
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.57 17.28 3.99 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 17.28 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.28 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 6.55 0.22 6.71 2.48 ;
      RECT 8.59 0.22 8.75 2.48 ;
      RECT 10.63 0.22 10.79 2.48 ;
      RECT 12.67 0.22 12.83 2.48 ;
      RECT 14.71 0.22 14.87 2.48 ;
      RECT 7.06 0.52 7.22 1.955 ;
      RECT 7.57 0.52 7.73 3.17 ;
      RECT 8.08 0.52 8.24 1.955 ;
      RECT 9.1 0.52 9.26 1.955 ;
      RECT 9.61 0.52 9.77 3.17 ;
      RECT 10.12 0.52 10.28 1.955 ;
      RECT 11.14 0.52 11.3 1.955 ;
      RECT 11.65 0.52 11.81 3.17 ;
      RECT 12.16 0.52 12.32 1.955 ;
      RECT 13.18 0.52 13.34 1.955 ;
      RECT 13.69 0.52 13.85 3.17 ;
      RECT 14.2 0.52 14.36 1.955 ;
      RECT 5.855 0.675 6.145 0.965 ;
      RECT 0.06 0.74 2.46 0.9 ;
      RECT 2.84 0.74 5.855 0.9 ;
      RECT 0.06 0.9 0.3 7.34 ;
      RECT 6.995 1.955 7.285 2.245 ;
      RECT 8.015 1.955 8.305 2.245 ;
      RECT 9.035 1.955 9.325 2.245 ;
      RECT 10.055 1.955 10.345 2.245 ;
      RECT 11.075 1.955 11.365 2.245 ;
      RECT 12.095 1.955 12.385 2.245 ;
      RECT 13.115 1.955 13.405 2.245 ;
      RECT 14.135 1.955 14.425 2.245 ;
      RECT 7.06 2.245 7.22 2.48 ;
      RECT 8.08 2.245 8.24 2.48 ;
      RECT 9.1 2.245 9.26 2.48 ;
      RECT 10.12 2.245 10.28 2.48 ;
      RECT 11.14 2.245 11.3 2.48 ;
      RECT 12.16 2.245 12.32 2.48 ;
      RECT 13.18 2.245 13.34 2.48 ;
      RECT 14.2 2.245 14.36 2.48 ;
      RECT 15.045 2.66 15.335 3 ;
      RECT 6.55 3.17 14.71 3.45 ;
      RECT 14.71 3.17 14.87 5.59 ;
      RECT 6.55 3.45 6.71 5.59 ;
      RECT 7.57 3.45 7.73 5.59 ;
      RECT 8.59 3.45 8.75 5.59 ;
      RECT 9.61 3.45 9.77 5.59 ;
      RECT 10.63 3.45 10.79 5.59 ;
      RECT 11.65 3.45 11.81 5.59 ;
      RECT 12.67 3.45 12.83 5.59 ;
      RECT 13.69 3.45 13.85 5.59 ;
      RECT 7.06 3.63 7.22 4.465 ;
      RECT 8.08 3.63 8.24 4.465 ;
      RECT 9.1 3.63 9.26 4.465 ;
      RECT 10.12 3.63 10.28 4.465 ;
      RECT 11.14 3.63 11.3 4.465 ;
      RECT 12.16 3.63 12.32 4.465 ;
      RECT 13.18 3.63 13.34 4.465 ;
      RECT 14.2 3.63 14.36 4.465 ;
      RECT 6.995 4.465 7.285 4.755 ;
      RECT 8.015 4.465 8.305 4.755 ;
      RECT 9.035 4.465 9.325 4.755 ;
      RECT 10.055 4.465 10.345 4.755 ;
      RECT 11.075 4.465 11.365 4.755 ;
      RECT 12.095 4.465 12.385 4.755 ;
      RECT 13.115 4.465 13.405 4.755 ;
      RECT 14.135 4.465 14.425 4.755 ;
      RECT 7.06 4.755 7.22 5.59 ;
      RECT 8.08 4.755 8.24 5.59 ;
      RECT 9.1 4.755 9.26 5.59 ;
      RECT 10.12 4.755 10.28 5.59 ;
      RECT 11.14 4.755 11.3 5.59 ;
      RECT 12.16 4.755 12.32 5.59 ;
      RECT 13.18 4.755 13.34 5.59 ;
      RECT 14.2 4.755 14.36 5.59 ;
      RECT 10.565 5.78 10.855 6.1 ;
      RECT 7.57 5.81 7.73 6.3 ;
      RECT 13.69 5.81 13.85 6.3 ;
      RECT 15.935 6.295 16.225 6.585 ;
      RECT 7.57 6.3 15.935 6.58 ;
      RECT 1.335 6.835 1.625 7.125 ;
      RECT 0.5 6.9 1.335 7.06 ;
      RECT 1.625 6.9 2.46 7.06 ;
      RECT 2.82 6.9 4.82 7.34 ;
    LAYER Metal2 ;
      RECT 5.855 0.675 5.9 0.965 ;
      RECT 6.1 0.675 6.145 0.965 ;
      RECT 6.995 1.955 7.285 1.96 ;
      RECT 8.015 1.955 8.305 1.96 ;
      RECT 9.035 1.955 9.325 1.96 ;
      RECT 10.055 1.955 10.345 1.96 ;
      RECT 11.075 1.955 11.365 1.96 ;
      RECT 12.095 1.955 12.385 1.96 ;
      RECT 13.115 1.955 13.405 1.96 ;
      RECT 14.135 1.955 14.425 2.245 ;
      RECT 6.995 1.96 14.135 2.24 ;
      RECT 6.995 2.24 7.285 2.245 ;
      RECT 8.015 2.24 8.305 2.245 ;
      RECT 9.035 2.24 9.325 2.245 ;
      RECT 10.055 2.24 10.345 2.245 ;
      RECT 11.075 2.24 11.365 2.245 ;
      RECT 12.095 2.24 12.385 2.245 ;
      RECT 13.115 2.24 13.405 2.245 ;
      RECT 15.045 2.685 15.335 2.975 ;
      RECT 15.09 2.975 15.29 3.635 ;
      RECT 6.1 3.17 12.14 3.45 ;
      RECT 12.14 3.17 12.34 4.465 ;
      RECT 9.08 3.45 9.28 4.465 ;
      RECT 10.1 3.45 10.3 4.465 ;
      RECT 11.12 3.45 11.32 4.465 ;
      RECT 15.045 3.635 15.335 3.925 ;
      RECT 6.995 4.465 7.285 4.755 ;
      RECT 8.015 4.465 8.305 4.755 ;
      RECT 9.035 4.465 9.325 4.755 ;
      RECT 10.055 4.465 10.345 4.755 ;
      RECT 11.075 4.465 11.365 4.755 ;
      RECT 12.095 4.465 12.385 4.755 ;
      RECT 13.115 4.465 13.405 4.755 ;
      RECT 14.135 4.465 14.425 4.755 ;
      RECT 7.04 4.755 7.24 6.8 ;
      RECT 8.06 4.755 8.26 6.8 ;
      RECT 13.16 4.755 13.36 6.8 ;
      RECT 14.18 4.755 14.38 7.08 ;
      RECT 10.565 5.69 10.855 6.19 ;
      RECT 16.415 5.795 16.46 6.085 ;
      RECT 16.66 5.795 16.705 6.085 ;
      RECT 15.935 6.295 15.98 6.585 ;
      RECT 16.18 6.295 16.225 6.585 ;
      RECT 5.62 6.8 14.18 7.08 ;
      RECT 1.335 6.835 5.42 7.125 ;
    LAYER Metal3 ;
      RECT 10.565 5.795 16.705 6.085 ;
  END
END ebcml_buf_2

MACRO ebcml_bias
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ebcml_bias 0 0 ;
  SIZE 6.72 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ebcml_site ;
  PIN VBN
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.57 6.72 3.99 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 6.72 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.67 0.22 3.83 2.48 ;
      RECT 5.71 0.22 5.87 2.48 ;
      RECT 4.18 0.52 4.34 1.955 ;
      RECT 4.69 0.52 4.85 0.675 ;
      RECT 5.2 0.52 5.36 1.955 ;
      RECT 2.265 0.65 2.555 0.99 ;
      RECT 4.625 0.675 4.915 0.965 ;
      RECT 0.6 0.74 1.7 0.9 ;
      RECT 4.69 0.965 4.85 3.635 ;
      RECT 4.115 1.955 4.405 2.245 ;
      RECT 5.135 1.955 5.425 2.245 ;
      RECT 4.18 2.245 4.34 2.48 ;
      RECT 5.2 2.245 5.36 2.48 ;
      RECT 4.625 3.635 4.915 3.925 ;
      RECT 0.48 5.7 0.98 7.34 ;
      RECT 1.44 5.7 2.54 5.86 ;
    LAYER Metal2 ;
      RECT 2.265 0.675 4.915 0.965 ;
      RECT 4.115 1.955 4.405 1.96 ;
      RECT 5.135 1.955 5.425 2.245 ;
      RECT 4.115 1.96 5.135 2.24 ;
      RECT 4.115 2.24 4.405 2.245 ;
      RECT 4.625 3.53 4.915 4.03 ;
  END
END ebcml_bias

MACRO ebcml_term
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ebcml_term 0 0 ;
  SIZE 6.72 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ebcml_site ;
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.9 0.675 6.1 1.875 ;
    END
  END A_P
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.42 5.925 5.62 7.125 ;
    END
  END A_N
  PIN VBN
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.57 6.72 3.99 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 6.72 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 5.855 0.675 6.145 0.965 ;
      RECT 0.06 0.74 2.46 0.9 ;
      RECT 2.84 0.74 5.855 0.9 ;
      RECT 0.06 0.9 0.3 7.34 ;
      RECT 1.335 6.835 1.625 7.125 ;
      RECT 0.5 6.9 1.335 7.06 ;
      RECT 1.625 6.9 2.46 7.06 ;
      RECT 2.82 6.9 4.82 7.34 ;
    LAYER Metal2 ;
      RECT 5.855 0.675 5.9 0.965 ;
      RECT 6.1 0.675 6.145 0.965 ;
      RECT 1.335 6.835 5.42 7.125 ;
  END
END ebcml_term

MACRO ebcml_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ebcml_tap 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ebcml_site ;
  PIN VBN
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.57 0.96 3.99 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 0.96 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
  OBS
  END
END ebcml_tap

MACRO ebcml_fill
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ebcml_fill 0 0 ;
  SIZE 0.48 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ebcml_site ;
  PIN VBN
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.57 0.48 3.99 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 0.48 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
  OBS
  END
END ebcml_fill
END LIBRARY
