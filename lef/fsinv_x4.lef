# fsinv_x4: written by nodal_slice.build; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fsinv_x4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN fsinv_x4 0 0 ;
  SIZE 80 BY 14.94 ;
  SYMMETRY Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.735 14.22 17.935 14.94 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 35.775 14.22 35.975 14.94 ;
    END
  END Y
  PIN IOVDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.585 80 6.69 ;
    END
  END IOVDD
  PIN IOVSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.24 80 3.345 ;
    END
  END IOVSS
  OBS
    LAYER Metal1 ;
      RECT 0.99 0.905 66.53 1.115 ;
      POLYGON 14.06 1.51 14.06 2.74 14.32 2.74 14.32 1.72 15.72 1.72 15.72 2.74 15.98 2.74 15.98 1.72 17.38 1.72 17.38 2.74 17.64 2.74 17.64 1.72 19.04 1.72 19.04 2.74 19.3 2.74 19.3 1.72 20.7 1.72 20.7 2.74 20.96 2.74 20.96 1.72 22.36 1.72 22.36 2.74 22.62 2.74 22.62 1.72 24.02 1.72 24.02 2.74 24.28 2.74 24.28 1.51 ;
      POLYGON 63.32 1.51 63.32 2.74 63.58 2.74 63.58 1.72 64.98 1.72 64.98 2.74 65.24 2.74 65.24 1.51 ;
      RECT 24.46 2.875 25.57 3.085 ;
      RECT 65.42 2.875 66.53 3.085 ;
      POLYGON 14.89 1.9 14.89 3.13 23.45 3.13 23.45 1.9 23.19 1.9 23.19 2.92 21.79 2.92 21.79 1.9 21.53 1.9 21.53 2.92 20.13 2.92 20.13 1.9 19.87 1.9 19.87 2.92 18.47 2.92 18.47 1.9 18.21 1.9 18.21 2.92 16.81 2.92 16.81 1.9 16.55 1.9 16.55 2.92 15.15 2.92 15.15 1.9 ;
      POLYGON 64.15 1.9 64.15 2.92 63.725 2.92 63.725 3.13 64.835 3.13 64.835 2.92 64.41 2.92 64.41 1.9 ;
      POLYGON 9.84 1.51 9.84 3.76 10.1 3.76 10.1 1.72 11.5 1.72 11.5 3.76 11.76 3.76 11.76 1.51 ;
      RECT 12.77 3.895 13.88 4.105 ;
      POLYGON 10.67 1.9 10.67 4.15 12.59 4.15 12.59 1.9 12.33 1.9 12.33 3.94 10.93 3.94 10.93 1.9 ;
      RECT 3.355 3.83 7.055 4.27 ;
      RECT 27.995 3.83 31.695 4.27 ;
      RECT 36.855 3.83 40.555 4.27 ;
      RECT 56.835 3.83 60.535 4.27 ;
      RECT 3.93 4.52 4.63 6.075 ;
      RECT 5.78 4.52 6.48 6.075 ;
      RECT 28.57 4.52 29.27 6.075 ;
      RECT 30.42 4.52 31.12 6.075 ;
      RECT 37.43 4.52 38.13 6.075 ;
      RECT 39.28 4.52 39.98 6.075 ;
      RECT 57.41 4.52 58.11 6.075 ;
      RECT 59.26 4.52 59.96 6.075 ;
      POLYGON 43.34 1.51 43.34 6.14 43.6 6.14 43.6 1.72 48.1 1.72 48.1 6.14 48.36 6.14 48.36 1.72 52.86 1.72 52.86 6.14 53.12 6.14 53.12 1.51 ;
      RECT 53.3 6.275 54.41 6.485 ;
      POLYGON 45.72 1.9 45.72 6.53 50.74 6.53 50.74 1.9 50.48 1.9 50.48 6.32 45.98 6.32 45.98 1.9 ;
      RECT 3.305 6.31 7.105 6.55 ;
      RECT 27.945 6.31 31.745 6.55 ;
      RECT 36.805 6.31 40.605 6.55 ;
      RECT 56.785 6.31 60.585 6.55 ;
      RECT 6.62 6.77 57.34 6.98 ;
      RECT 6.21 7.16 65.95 7.37 ;
      RECT 13.59 7.55 24.95 7.76 ;
      RECT 54.59 7.55 64.31 7.76 ;
      RECT 3.085 9.595 69.985 9.805 ;
      POLYGON 41.92 10.085 41.92 11.315 42.18 11.315 42.18 10.295 43.58 10.295 43.58 11.315 43.84 11.315 43.84 10.295 45.24 10.295 45.24 11.315 45.5 11.315 45.5 10.295 46.9 10.295 46.9 11.315 47.16 11.315 47.16 10.295 48.56 10.295 48.56 11.315 48.82 11.315 48.82 10.295 50.22 10.295 50.22 11.315 50.48 11.315 50.48 10.295 51.88 10.295 51.88 11.315 52.14 11.315 52.14 10.295 53.54 10.295 53.54 11.315 53.8 11.315 53.8 10.295 55.2 10.295 55.2 11.315 55.46 11.315 55.46 10.295 56.86 10.295 56.86 11.315 57.12 11.315 57.12 10.295 58.52 10.295 58.52 11.315 58.78 11.315 58.78 10.295 60.18 10.295 60.18 11.315 60.44 11.315 60.44 10.295 61.84 10.295 61.84 11.315 62.1 11.315 62.1 10.295 63.5 10.295 63.5 11.315 63.76 11.315 63.76 10.295 65.16 10.295 65.16 11.315 65.42 11.315 65.42 10.295 66.82 10.295 66.82 11.315 67.08 11.315 67.08 10.295 68.48 10.295 68.48 11.315 68.74 11.315 68.74 10.085 ;
      RECT 68.92 11.45 70.03 11.66 ;
      POLYGON 42.75 10.475 42.75 11.705 67.91 11.705 67.91 10.475 67.65 10.475 67.65 11.495 66.25 11.495 66.25 10.475 65.99 10.475 65.99 11.495 64.59 11.495 64.59 10.475 64.33 10.475 64.33 11.495 62.93 11.495 62.93 10.475 62.67 10.475 62.67 11.495 61.27 11.495 61.27 10.475 61.01 10.475 61.01 11.495 59.61 11.495 59.61 10.475 59.35 10.475 59.35 11.495 57.95 11.495 57.95 10.475 57.69 10.475 57.69 11.495 56.29 11.495 56.29 10.475 56.03 10.475 56.03 11.495 54.63 11.495 54.63 10.475 54.37 10.475 54.37 11.495 52.97 11.495 52.97 10.475 52.71 10.475 52.71 11.495 51.31 11.495 51.31 10.475 51.05 10.475 51.05 11.495 49.65 11.495 49.65 10.475 49.39 10.475 49.39 11.495 47.99 11.495 47.99 10.475 47.73 10.475 47.73 11.495 46.33 11.495 46.33 10.475 46.07 10.475 46.07 11.495 44.67 11.495 44.67 10.475 44.41 10.475 44.41 11.495 43.01 11.495 43.01 10.475 ;
      POLYGON 3.06 10.085 3.06 12.335 3.32 12.335 3.32 10.295 4.72 10.295 4.72 12.335 4.98 12.335 4.98 10.295 6.38 10.295 6.38 12.335 6.64 12.335 6.64 10.295 8.04 10.295 8.04 12.335 8.3 12.335 8.3 10.295 9.7 10.295 9.7 12.335 9.96 12.335 9.96 10.085 ;
      POLYGON 11.43 10.085 11.43 12.335 11.69 12.335 11.69 10.295 16.19 10.295 16.19 12.335 16.45 12.335 16.45 10.295 20.95 10.295 20.95 12.335 21.21 12.335 21.21 10.295 25.71 10.295 25.71 12.335 25.97 12.335 25.97 10.295 30.47 10.295 30.47 12.335 30.73 12.335 30.73 10.295 35.23 10.295 35.23 12.335 35.49 12.335 35.49 10.085 ;
      POLYGON 39.36 10.085 39.36 12.335 39.62 12.335 39.62 10.295 40.47 10.295 40.47 10.085 ;
      RECT 38.05 12.47 39.16 12.68 ;
      RECT 40.63 12.47 41.74 12.68 ;
      RECT 10.14 12.475 11.25 12.685 ;
      POLYGON 3.89 10.475 3.89 12.725 9.13 12.725 9.13 10.475 8.87 10.475 8.87 12.515 7.47 12.515 7.47 10.475 7.21 10.475 7.21 12.515 5.81 12.515 5.81 10.475 5.55 10.475 5.55 12.515 4.15 12.515 4.15 10.475 ;
      POLYGON 13.81 10.475 13.81 12.725 37.87 12.725 37.87 10.475 37.61 10.475 37.61 12.515 33.11 12.515 33.11 10.475 32.85 10.475 32.85 12.515 28.35 12.515 28.35 10.475 28.09 10.475 28.09 12.515 23.59 12.515 23.59 10.475 23.33 10.475 23.33 12.515 18.83 12.515 18.83 10.475 18.57 10.475 18.57 12.515 14.07 12.515 14.07 10.475 ;
      POLYGON 40.19 10.475 40.19 12.515 39.34 12.515 39.34 12.725 40.45 12.725 40.45 10.475 ;
      RECT 9.49 12.945 39.71 13.155 ;
      RECT 8.67 13.335 43.4 13.545 ;
      RECT 35.73 13.725 42.58 13.935 ;
      RECT 10.72 14.115 17.98 14.325 ;
      RECT 39.83 14.115 69.23 14.325 ;
    LAYER Metal2 ;
      RECT 1.075 0.91 66.575 1.11 ;
      RECT 14.195 1.515 24.345 1.715 ;
      RECT 43.305 1.515 53.045 1.715 ;
      RECT 63.395 1.515 65.345 1.715 ;
      RECT 3.535 3.95 7.125 4.15 ;
      RECT 28.135 3.95 31.725 4.15 ;
      RECT 36.745 3.95 40.745 4.15 ;
      RECT 56.835 3.95 60.425 4.15 ;
      RECT 46.025 3.055 46.225 6.57 ;
      RECT 46.435 3.055 46.635 6.57 ;
      RECT 46.845 3.055 47.045 6.57 ;
      RECT 47.255 3.055 47.455 6.57 ;
      RECT 47.665 3.055 47.865 6.57 ;
      RECT 48.075 3.055 48.275 6.57 ;
      RECT 48.485 3.055 48.685 6.57 ;
      RECT 48.895 3.055 49.095 6.57 ;
      RECT 49.305 3.055 49.505 6.57 ;
      RECT 49.715 3.055 49.915 6.57 ;
      RECT 50.125 3.055 50.325 6.57 ;
      RECT 6.665 6.285 6.865 7.02 ;
      RECT 11.995 3.9 12.195 7.02 ;
      RECT 31.265 6.285 31.465 7.02 ;
      RECT 37.005 6.285 37.205 7.02 ;
      RECT 53.405 6.235 53.605 7.02 ;
      RECT 57.095 6.285 57.295 7.02 ;
      POLYGON 3.355 4.52 3.355 6.075 6.255 6.075 6.255 7.41 6.455 7.41 6.455 6.075 7.055 6.075 7.055 4.52 ;
      RECT 11.175 1.47 11.375 7.41 ;
      RECT 23.065 2.88 23.265 7.41 ;
      POLYGON 27.995 4.52 27.995 6.075 30.855 6.075 30.855 7.41 31.055 7.41 31.055 6.075 31.695 6.075 31.695 4.52 ;
      POLYGON 36.855 4.52 36.855 6.075 37.415 6.075 37.415 7.41 37.615 7.41 37.615 6.075 40.555 6.075 40.555 4.52 ;
      POLYGON 56.835 4.52 56.835 6.075 57.505 6.075 57.505 7.41 57.705 7.41 57.705 6.075 60.535 6.075 60.535 4.52 ;
      RECT 65.705 2.835 65.905 7.41 ;
      RECT 13.635 3.855 13.835 7.8 ;
      RECT 24.705 2.835 24.905 7.8 ;
      RECT 64.065 2.88 64.265 7.8 ;
      RECT 9.535 10.045 9.735 13.195 ;
      RECT 34.955 10.045 35.155 13.195 ;
      RECT 36.185 6.4 36.385 13.195 ;
      RECT 36.595 6.4 36.795 13.195 ;
      RECT 39.465 10.045 39.665 13.195 ;
      RECT 8.715 12.475 8.915 13.585 ;
      RECT 35.365 6.73 35.565 13.585 ;
      RECT 38.235 12.43 38.435 13.585 ;
      RECT 43.155 11.455 43.355 13.585 ;
      RECT 40.695 12.43 40.895 13.975 ;
      RECT 42.335 10.045 42.535 13.975 ;
      RECT 17.735 7.51 17.935 14.22 ;
      RECT 35.775 7.12 35.975 14.22 ;
      RECT 10.765 12.435 10.965 14.365 ;
      RECT 39.875 12.475 40.075 14.365 ;
      RECT 54.635 7.51 54.835 14.365 ;
      RECT 68.985 11.41 69.185 14.365 ;
  END
END fsinv_x4

END LIBRARY
