# fsinv_x4: written by nodal_slice.build; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fsinv_x4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN fsinv_x4 0 0 ;
  SIZE 80 BY 14.855 ;
  SYMMETRY Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.055 14.135 39.255 14.855 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 37.005 14.135 37.205 14.855 ;
    END
  END Y
  PIN IOVDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.42 80 2.42 ;
    END
  END IOVDD
  PIN IOVSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.21 80 1.21 ;
    END
  END IOVSS
  OBS
    LAYER Metal1 ;
      RECT 1.41 0.905 72.05 1.115 ;
      POLYGON 1.26 1.5 1.26 2.05 1.52 2.05 1.52 1.71 2.92 1.71 2.92 2.05 3.18 2.05 3.18 1.71 4.58 1.71 4.58 2.05 4.84 2.05 4.84 1.71 6.24 1.71 6.24 2.05 6.5 2.05 6.5 1.71 7.9 1.71 7.9 2.05 8.16 2.05 8.16 1.71 9.56 1.71 9.56 2.05 9.82 2.05 9.82 1.71 11.22 1.71 11.22 2.05 11.48 2.05 11.48 1.71 12.88 1.71 12.88 2.05 13.14 2.05 13.14 1.71 14.54 1.71 14.54 2.05 14.8 2.05 14.8 1.71 16.2 1.71 16.2 2.05 16.46 2.05 16.46 1.71 17.86 1.71 17.86 2.05 18.12 2.05 18.12 1.71 19.52 1.71 19.52 2.05 19.78 2.05 19.78 1.71 21.18 1.71 21.18 2.05 21.44 2.05 21.44 1.71 22.84 1.71 22.84 2.05 23.1 2.05 23.1 1.71 24.5 1.71 24.5 2.05 24.76 2.05 24.76 1.71 26.16 1.71 26.16 2.05 26.42 2.05 26.42 1.71 27.82 1.71 27.82 2.05 28.08 2.05 28.08 1.5 ;
      RECT 28.26 2.185 29.37 2.395 ;
      POLYGON 2.09 1.89 2.09 2.44 27.25 2.44 27.25 1.89 26.99 1.89 26.99 2.23 25.59 2.23 25.59 1.89 25.33 1.89 25.33 2.23 23.93 2.23 23.93 1.89 23.67 1.89 23.67 2.23 22.27 2.23 22.27 1.89 22.01 1.89 22.01 2.23 20.61 2.23 20.61 1.89 20.35 1.89 20.35 2.23 18.95 2.23 18.95 1.89 18.69 1.89 18.69 2.23 17.29 2.23 17.29 1.89 17.03 1.89 17.03 2.23 15.63 2.23 15.63 1.89 15.37 1.89 15.37 2.23 13.97 2.23 13.97 1.89 13.71 1.89 13.71 2.23 12.31 2.23 12.31 1.89 12.05 1.89 12.05 2.23 10.65 2.23 10.65 1.89 10.39 1.89 10.39 2.23 8.99 2.23 8.99 1.89 8.73 1.89 8.73 2.23 7.33 2.23 7.33 1.89 7.07 1.89 7.07 2.23 5.67 2.23 5.67 1.89 5.41 1.89 5.41 2.23 4.01 2.23 4.01 1.89 3.75 1.89 3.75 2.23 2.35 2.23 2.35 1.89 ;
      POLYGON 68.95 1.5 68.95 2.73 69.21 2.73 69.21 1.71 70.61 1.71 70.61 2.73 70.87 2.73 70.87 1.5 ;
      RECT 71.05 2.865 72.16 3.075 ;
      POLYGON 69.78 1.89 69.78 2.91 69.355 2.91 69.355 3.12 70.465 3.12 70.465 2.91 70.04 2.91 70.04 1.89 ;
      POLYGON 38.28 1.5 38.28 3.75 38.54 3.75 38.54 1.71 39.94 1.71 39.94 3.75 40.2 3.75 40.2 1.5 ;
      RECT 41.21 3.885 42.32 4.095 ;
      POLYGON 39.11 1.89 39.11 4.14 41.03 4.14 41.03 1.89 40.77 1.89 40.77 3.93 39.37 3.93 39.37 1.89 ;
      RECT 31.795 3.82 35.495 4.26 ;
      RECT 44.745 3.82 48.445 4.26 ;
      RECT 53.605 3.82 57.305 4.26 ;
      RECT 62.465 3.82 66.165 4.26 ;
      RECT 32.37 4.51 33.07 6.065 ;
      RECT 34.22 4.51 34.92 6.065 ;
      RECT 45.32 4.51 46.02 6.065 ;
      RECT 47.17 4.51 47.87 6.065 ;
      RECT 54.18 4.51 54.88 6.065 ;
      RECT 56.03 4.51 56.73 6.065 ;
      RECT 63.04 4.51 63.74 6.065 ;
      RECT 64.89 4.51 65.59 6.065 ;
      RECT 31.745 6.3 35.545 6.54 ;
      RECT 44.695 6.3 48.495 6.54 ;
      RECT 53.555 6.3 57.355 6.54 ;
      RECT 62.415 6.3 66.215 6.54 ;
      RECT 26.71 6.76 71.69 6.97 ;
      RECT 28.76 7.15 41.76 7.36 ;
      RECT 60.74 7.15 70.05 7.36 ;
      RECT 34.91 7.54 63.08 7.75 ;
      RECT 2.015 9.585 70.615 9.795 ;
      POLYGON 50.06 10 50.06 10.55 50.32 10.55 50.32 10.21 51.72 10.21 51.72 10.55 51.98 10.55 51.98 10.21 53.38 10.21 53.38 10.55 53.64 10.55 53.64 10 ;
      RECT 54.65 10.685 55.76 10.895 ;
      POLYGON 50.89 10.39 50.89 10.94 54.47 10.94 54.47 10.39 54.21 10.39 54.21 10.73 52.81 10.73 52.81 10.39 52.55 10.39 52.55 10.73 51.15 10.73 51.15 10.39 ;
      POLYGON 1.88 10 1.88 12.25 2.14 12.25 2.14 10.21 6.64 10.21 6.64 12.25 6.9 12.25 6.9 10.21 11.4 10.21 11.4 12.25 11.66 12.25 11.66 10.21 16.16 10.21 16.16 12.25 16.42 12.25 16.42 10.21 20.92 10.21 20.92 12.25 21.18 12.25 21.18 10.21 25.68 10.21 25.68 12.25 25.94 12.25 25.94 10.21 30.44 10.21 30.44 12.25 30.7 12.25 30.7 10.21 35.2 10.21 35.2 12.25 35.46 12.25 35.46 10.21 39.96 10.21 39.96 12.25 40.22 12.25 40.22 10 ;
      POLYGON 41.69 10 41.69 12.25 41.95 12.25 41.95 10.21 43.35 10.21 43.35 12.25 43.61 12.25 43.61 10.21 45.01 10.21 45.01 12.25 45.27 12.25 45.27 10.21 46.67 10.21 46.67 12.25 46.93 12.25 46.93 10.21 48.33 10.21 48.33 12.25 48.59 12.25 48.59 10 ;
      POLYGON 55.94 10 55.94 12.25 56.2 12.25 56.2 10.21 57.6 10.21 57.6 12.25 57.86 12.25 57.86 10.21 59.26 10.21 59.26 12.25 59.52 12.25 59.52 10.21 60.92 10.21 60.92 12.25 61.18 12.25 61.18 10.21 62.58 10.21 62.58 12.25 62.84 12.25 62.84 10.21 64.24 10.21 64.24 12.25 64.5 12.25 64.5 10.21 65.9 10.21 65.9 12.25 66.16 12.25 66.16 10.21 67.56 10.21 67.56 12.25 67.82 12.25 67.82 10.21 69.22 10.21 69.22 12.25 69.48 12.25 69.48 10 ;
      RECT 40.4 12.385 41.51 12.595 ;
      RECT 48.77 12.385 49.88 12.595 ;
      RECT 69.66 12.385 70.77 12.595 ;
      POLYGON 4.26 10.39 4.26 12.64 37.84 12.64 37.84 10.39 37.58 10.39 37.58 12.43 33.08 12.43 33.08 10.39 32.82 10.39 32.82 12.43 28.32 12.43 28.32 10.39 28.06 10.39 28.06 12.43 23.56 12.43 23.56 10.39 23.3 10.39 23.3 12.43 18.8 12.43 18.8 10.39 18.54 10.39 18.54 12.43 14.04 12.43 14.04 10.39 13.78 10.39 13.78 12.43 9.28 12.43 9.28 10.39 9.02 10.39 9.02 12.43 4.52 12.43 4.52 10.39 ;
      POLYGON 42.52 10.39 42.52 12.64 47.76 12.64 47.76 10.39 47.5 10.39 47.5 12.43 46.1 12.43 46.1 10.39 45.84 10.39 45.84 12.43 44.44 12.43 44.44 10.39 44.18 10.39 44.18 12.43 42.78 12.43 42.78 10.39 ;
      POLYGON 56.77 10.39 56.77 12.64 68.65 12.64 68.65 10.39 68.39 10.39 68.39 12.43 66.99 12.43 66.99 10.39 66.73 10.39 66.73 12.43 65.33 12.43 65.33 10.39 65.07 10.39 65.07 12.43 63.67 12.43 63.67 10.39 63.41 10.39 63.41 12.43 62.01 12.43 62.01 10.39 61.75 10.39 61.75 12.43 60.35 12.43 60.35 10.39 60.09 10.39 60.09 12.43 58.69 12.43 58.69 10.39 58.43 10.39 58.43 12.43 57.03 12.43 57.03 10.39 ;
      RECT 35.73 12.86 50.37 13.07 ;
      RECT 36.96 13.25 56.52 13.46 ;
      RECT 39.01 13.64 49.14 13.85 ;
      RECT 54.18 13.64 70.05 13.85 ;
      RECT 41.06 14.03 57.34 14.24 ;
    LAYER Metal2 ;
      RECT 36.335 0.91 37.465 1.11 ;
      RECT 14.455 0.92 14.655 1.75 ;
      RECT 14.865 0.92 15.065 1.75 ;
      RECT 69.805 0.92 70.005 1.75 ;
      RECT 70.215 0.92 70.415 1.75 ;
      RECT 33.315 2.13 33.515 4.185 ;
      RECT 33.725 2.13 33.925 4.185 ;
      RECT 46.435 2.13 46.635 4.185 ;
      RECT 46.845 2.13 47.045 4.185 ;
      RECT 55.045 2.13 55.245 4.185 ;
      RECT 55.455 2.13 55.655 4.185 ;
      RECT 64.065 2.13 64.265 4.185 ;
      RECT 64.475 2.13 64.675 4.185 ;
      RECT 26.755 2.19 26.955 7.01 ;
      POLYGON 31.795 4.51 31.795 6.065 34.545 6.065 34.545 7.01 34.745 7.01 34.745 6.065 35.495 6.065 35.495 4.51 ;
      RECT 38.645 1.46 38.845 7.01 ;
      POLYGON 44.745 4.51 44.745 6.065 44.795 6.065 44.795 7.01 44.995 7.01 44.995 6.065 48.445 6.065 48.445 4.51 ;
      POLYGON 53.605 4.51 53.605 6.065 54.225 6.065 54.225 7.01 54.425 7.01 54.425 6.065 57.305 6.065 57.305 4.51 ;
      POLYGON 62.465 4.51 62.465 6.065 63.245 6.065 63.245 7.01 63.445 7.01 63.445 6.065 66.165 6.065 66.165 4.51 ;
      RECT 71.445 2.825 71.645 7.01 ;
      RECT 28.805 2.145 29.005 7.4 ;
      RECT 41.515 3.845 41.715 7.4 ;
      RECT 69.805 2.87 70.005 7.4 ;
      RECT 34.955 6.275 35.155 7.79 ;
      RECT 40.695 3.89 40.895 7.79 ;
      RECT 48.075 6.275 48.275 7.79 ;
      RECT 53.815 6.275 54.015 7.79 ;
      RECT 62.835 6.275 63.035 7.79 ;
      RECT 35.775 2.13 35.975 13.11 ;
      RECT 36.185 2.13 36.385 13.11 ;
      RECT 41.925 9.96 42.125 13.11 ;
      RECT 50.125 9.96 50.325 13.11 ;
      RECT 55.045 10.645 55.245 13.5 ;
      RECT 56.275 9.96 56.475 13.5 ;
      RECT 48.895 12.345 49.095 13.89 ;
      RECT 54.225 10.69 54.425 13.89 ;
      RECT 60.785 7.11 60.985 13.89 ;
      RECT 69.805 12.345 70.005 13.89 ;
      RECT 37.005 6.72 37.205 14.135 ;
      RECT 39.055 7.11 39.255 14.135 ;
      RECT 41.105 12.345 41.305 14.28 ;
      RECT 47.255 12.39 47.455 14.28 ;
      RECT 49.715 7.5 49.915 14.28 ;
      RECT 57.095 12.39 57.295 14.28 ;
  END
END fsinv_x4

END LIBRARY
