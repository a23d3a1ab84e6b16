# fsinv_x4: written by nodal_slice.build; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fsinv_x4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN fsinv_x4 0 0 ;
  SIZE 80 BY 15.975 ;
  SYMMETRY Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.445 15.255 30.645 15.975 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 47.665 15.255 48.275 15.975 ;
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
      RECT 1.435 0.905 74.115 1.115 ;
      POLYGON 60 1.5 60 2.05 60.26 2.05 60.26 1.71 61.66 1.71 61.66 2.05 61.92 2.05 61.92 1.71 63.32 1.71 63.32 2.05 63.58 2.05 63.58 1.5 ;
      RECT 64.59 2.185 65.7 2.395 ;
      POLYGON 60.83 1.89 60.83 2.44 64.41 2.44 64.41 1.89 64.15 1.89 64.15 2.23 62.75 2.23 62.75 1.89 62.49 1.89 62.49 2.23 61.09 2.23 61.09 1.89 ;
      POLYGON 1.26 1.5 1.26 3.75 1.52 3.75 1.52 1.71 6.02 1.71 6.02 3.75 6.28 3.75 6.28 1.71 10.78 1.71 10.78 3.75 11.04 3.75 11.04 1.71 15.54 1.71 15.54 3.75 15.8 3.75 15.8 1.71 20.3 1.71 20.3 3.75 20.56 3.75 20.56 1.5 ;
      POLYGON 24.41 1.5 24.41 3.75 24.67 3.75 24.67 1.71 26.07 1.71 26.07 3.75 26.33 3.75 26.33 1.5 ;
      RECT 23.12 3.885 24.23 4.095 ;
      RECT 27.34 3.885 28.45 4.095 ;
      POLYGON 3.64 1.89 3.64 4.14 22.94 4.14 22.94 1.89 22.68 1.89 22.68 3.93 18.18 3.93 18.18 1.89 17.92 1.89 17.92 3.93 13.42 3.93 13.42 1.89 13.16 1.89 13.16 3.93 8.66 3.93 8.66 1.89 8.4 1.89 8.4 3.93 3.9 3.93 3.9 1.89 ;
      POLYGON 25.24 1.89 25.24 4.14 27.16 4.14 27.16 1.89 26.9 1.89 26.9 3.93 25.5 3.93 25.5 1.89 ;
      RECT 30.875 3.82 34.575 4.26 ;
      RECT 39.735 3.82 43.435 4.26 ;
      RECT 53.515 3.82 57.215 4.26 ;
      RECT 68.125 3.82 71.825 4.26 ;
      POLYGON 46.22 1.5 46.22 4.79 46.48 4.79 46.48 2.07 47.88 2.07 47.88 4.79 48.14 4.79 48.14 2.07 49.54 2.07 49.54 4.79 49.8 4.79 49.8 1.5 ;
      RECT 49.98 5.285 51.09 5.495 ;
      POLYGON 47.05 2.25 47.05 5.54 48.97 5.54 48.97 2.25 48.71 2.25 48.71 4.97 47.31 4.97 47.31 2.25 ;
      RECT 31.45 4.51 32.15 6.065 ;
      RECT 33.3 4.51 34 6.065 ;
      RECT 40.31 4.51 41.01 6.065 ;
      RECT 42.16 4.51 42.86 6.065 ;
      RECT 54.09 4.51 54.79 6.065 ;
      RECT 55.94 4.51 56.64 6.065 ;
      RECT 68.7 4.51 69.4 6.065 ;
      RECT 70.55 4.51 71.25 6.065 ;
      RECT 30.825 6.3 34.625 6.54 ;
      RECT 39.685 6.3 43.485 6.54 ;
      RECT 53.465 6.3 57.265 6.54 ;
      RECT 68.075 6.3 71.875 6.54 ;
      RECT 23.84 6.76 68.41 7.22 ;
      RECT 27.94 7.44 50.37 7.65 ;
      RECT 64.02 7.44 64.72 7.65 ;
      RECT 25.89 7.87 68.82 8.83 ;
      RECT 3.085 9.585 69.985 9.795 ;
      POLYGON 39.34 10.075 39.34 11.305 39.6 11.305 39.6 10.285 41 10.285 41 11.305 41.26 11.305 41.26 10.285 42.66 10.285 42.66 11.305 42.92 11.305 42.92 10.285 44.32 10.285 44.32 11.305 44.58 11.305 44.58 10.285 45.98 10.285 45.98 11.305 46.24 11.305 46.24 10.285 47.64 10.285 47.64 11.305 47.9 11.305 47.9 10.285 49.3 10.285 49.3 11.305 49.56 11.305 49.56 10.285 50.96 10.285 50.96 11.305 51.22 11.305 51.22 10.285 52.62 10.285 52.62 11.305 52.88 11.305 52.88 10.285 54.28 10.285 54.28 11.305 54.54 11.305 54.54 10.285 55.94 10.285 55.94 11.305 56.2 11.305 56.2 10.285 57.6 10.285 57.6 11.305 57.86 11.305 57.86 10.285 59.26 10.285 59.26 11.305 59.52 11.305 59.52 10.285 60.92 10.285 60.92 11.305 61.18 11.305 61.18 10.285 62.58 10.285 62.58 11.305 62.84 11.305 62.84 10.285 64.24 10.285 64.24 11.305 64.5 11.305 64.5 10.285 65.9 10.285 65.9 11.305 66.16 11.305 66.16 10.075 ;
      RECT 66.34 11.44 67.45 11.65 ;
      POLYGON 40.17 10.465 40.17 11.695 65.33 11.695 65.33 10.465 65.07 10.465 65.07 11.485 63.67 11.485 63.67 10.465 63.41 10.465 63.41 11.485 62.01 11.485 62.01 10.465 61.75 10.465 61.75 11.485 60.35 11.485 60.35 10.465 60.09 10.465 60.09 11.485 58.69 11.485 58.69 10.465 58.43 10.465 58.43 11.485 57.03 11.485 57.03 10.465 56.77 10.465 56.77 11.485 55.37 11.485 55.37 10.465 55.11 10.465 55.11 11.485 53.71 11.485 53.71 10.465 53.45 10.465 53.45 11.485 52.05 11.485 52.05 10.465 51.79 10.465 51.79 11.485 50.39 11.485 50.39 10.465 50.13 10.465 50.13 11.485 48.73 11.485 48.73 10.465 48.47 10.465 48.47 11.485 47.07 11.485 47.07 10.465 46.81 10.465 46.81 11.485 45.41 11.485 45.41 10.465 45.15 10.465 45.15 11.485 43.75 11.485 43.75 10.465 43.49 10.465 43.49 11.485 42.09 11.485 42.09 10.465 41.83 10.465 41.83 11.485 40.43 11.485 40.43 10.465 ;
      POLYGON 3.06 10.075 3.06 12.325 3.32 12.325 3.32 10.285 4.72 10.285 4.72 12.325 4.98 12.325 4.98 10.285 6.38 10.285 6.38 12.325 6.64 12.325 6.64 10.285 8.04 10.285 8.04 12.325 8.3 12.325 8.3 10.285 9.7 10.285 9.7 12.325 9.96 12.325 9.96 10.075 ;
      POLYGON 11.43 10.075 11.43 12.325 11.69 12.325 11.69 10.285 16.19 10.285 16.19 12.325 16.45 12.325 16.45 10.285 20.95 10.285 20.95 12.325 21.21 12.325 21.21 10.285 25.71 10.285 25.71 12.325 25.97 12.325 25.97 10.285 30.47 10.285 30.47 12.325 30.73 12.325 30.73 10.285 35.23 10.285 35.23 12.325 35.49 12.325 35.49 10.075 ;
      POLYGON 67.65 10.075 67.65 12.325 67.91 12.325 67.91 10.285 68.76 10.285 68.76 10.075 ;
      RECT 38.05 12.46 39.16 12.67 ;
      RECT 68.92 12.46 70.03 12.67 ;
      RECT 10.14 12.465 11.25 12.675 ;
      POLYGON 3.89 10.465 3.89 12.715 9.13 12.715 9.13 10.465 8.87 10.465 8.87 12.505 7.47 12.505 7.47 10.465 7.21 10.465 7.21 12.505 5.81 12.505 5.81 10.465 5.55 10.465 5.55 12.505 4.15 12.505 4.15 10.465 ;
      POLYGON 13.81 10.465 13.81 12.715 37.87 12.715 37.87 10.465 37.61 10.465 37.61 12.505 33.11 12.505 33.11 10.465 32.85 10.465 32.85 12.505 28.35 12.505 28.35 10.465 28.09 10.465 28.09 12.505 23.59 12.505 23.59 10.465 23.33 10.465 23.33 12.505 18.83 12.505 18.83 10.465 18.57 10.465 18.57 12.505 14.07 12.505 14.07 10.465 ;
      POLYGON 68.48 10.465 68.48 12.505 67.63 12.505 67.63 12.715 68.74 12.715 68.74 10.465 ;
      RECT 9.49 12.935 68.41 13.445 ;
      RECT 8.67 13.665 40.53 14.125 ;
      RECT 10.72 14.345 30.69 14.555 ;
      RECT 64.43 14.345 68 14.555 ;
      RECT 47.62 14.775 69.23 15.735 ;
    LAYER Metal2 ;
      RECT 1.485 0.91 73.955 1.11 ;
      RECT 1.075 1.505 20.655 1.705 ;
      RECT 60.115 1.505 63.705 1.705 ;
      RECT 46.175 1.685 49.765 1.885 ;
      RECT 31.005 3.94 34.595 4.14 ;
      RECT 39.615 3.94 43.615 4.14 ;
      RECT 53.555 3.94 57.145 4.14 ;
      RECT 68.315 3.94 71.905 4.14 ;
      RECT 3.795 3.055 3.995 4.18 ;
      RECT 4.205 3.055 4.405 4.18 ;
      RECT 4.615 3.055 4.815 4.18 ;
      RECT 5.025 3.055 5.225 4.18 ;
      RECT 5.435 3.055 5.635 4.18 ;
      RECT 5.845 3.055 6.045 4.18 ;
      RECT 6.255 3.055 6.455 4.18 ;
      RECT 6.665 3.055 6.865 4.18 ;
      RECT 7.075 3.055 7.275 4.18 ;
      RECT 7.485 3.055 7.685 4.18 ;
      RECT 7.895 3.055 8.095 4.18 ;
      RECT 8.305 3.055 8.505 4.18 ;
      RECT 8.715 3.055 8.915 4.18 ;
      RECT 9.125 3.055 9.325 4.18 ;
      RECT 9.535 3.055 9.735 4.18 ;
      RECT 9.945 3.055 10.145 4.18 ;
      RECT 10.355 3.055 10.555 4.18 ;
      RECT 10.765 3.055 10.965 4.18 ;
      RECT 11.175 3.055 11.375 4.18 ;
      RECT 11.585 3.055 11.785 4.18 ;
      RECT 11.995 3.055 12.195 4.18 ;
      RECT 12.405 3.055 12.605 4.18 ;
      RECT 12.815 3.055 13.015 4.18 ;
      RECT 13.225 3.055 13.425 4.18 ;
      RECT 13.635 3.055 13.835 4.18 ;
      RECT 14.045 3.055 14.245 4.18 ;
      RECT 14.455 3.055 14.655 4.18 ;
      RECT 14.865 3.055 15.065 4.18 ;
      RECT 15.275 3.055 15.475 4.18 ;
      RECT 15.685 3.055 15.885 4.18 ;
      RECT 16.095 3.055 16.295 4.18 ;
      RECT 16.505 3.055 16.705 4.18 ;
      RECT 16.915 3.055 17.115 4.18 ;
      RECT 17.325 3.055 17.525 4.18 ;
      RECT 17.735 3.055 17.935 4.18 ;
      RECT 18.145 3.055 18.345 4.18 ;
      RECT 18.555 3.055 18.755 4.18 ;
      RECT 18.965 3.055 19.165 4.18 ;
      RECT 19.375 3.055 19.575 4.18 ;
      RECT 19.785 3.055 19.985 4.18 ;
      RECT 20.195 3.055 20.395 4.18 ;
      RECT 20.605 3.055 20.805 4.18 ;
      RECT 21.015 3.055 21.215 4.18 ;
      RECT 21.425 3.055 21.625 4.18 ;
      RECT 21.835 3.055 22.035 4.18 ;
      RECT 22.245 3.055 22.445 4.18 ;
      RECT 22.655 3.055 22.855 4.18 ;
      RECT 23.885 3.845 24.085 7.135 ;
      RECT 26.755 3.89 26.955 7.135 ;
      RECT 34.135 6.275 34.335 7.135 ;
      RECT 53.815 6.275 54.015 7.135 ;
      RECT 68.165 6.275 68.365 7.135 ;
      RECT 27.985 3.845 28.185 7.69 ;
      RECT 50.125 5.245 50.325 7.69 ;
      RECT 64.065 2.19 64.265 7.69 ;
      RECT 25.935 1.46 26.135 8.495 ;
      POLYGON 30.875 4.51 30.875 6.065 33.725 6.065 33.725 8.495 33.925 8.495 33.925 6.065 34.575 6.065 34.575 4.51 ;
      POLYGON 39.735 4.51 39.735 6.065 43.155 6.065 43.155 8.495 43.355 8.495 43.355 6.065 43.435 6.065 43.435 4.51 ;
      POLYGON 53.515 4.51 53.515 6.065 54.225 6.065 54.225 8.495 54.425 8.495 54.425 6.065 57.215 6.065 57.215 4.51 ;
      RECT 64.885 2.145 65.085 8.495 ;
      POLYGON 68.125 4.51 68.125 6.065 68.575 6.065 68.575 8.495 68.775 8.495 68.775 6.065 71.825 6.065 71.825 4.51 ;
      RECT 9.535 10.035 9.735 13.335 ;
      RECT 34.545 6.4 34.745 13.335 ;
      RECT 34.955 6.4 35.155 13.335 ;
      RECT 35.365 6.4 35.565 13.335 ;
      RECT 35.775 6.4 35.975 13.335 ;
      RECT 36.185 6.4 36.385 13.335 ;
      RECT 36.595 6.4 36.795 13.335 ;
      RECT 37.005 6.4 37.205 13.335 ;
      RECT 37.415 6.4 37.615 13.335 ;
      RECT 37.825 6.4 38.025 13.335 ;
      RECT 38.645 6.4 38.845 13.335 ;
      RECT 39.055 6.4 39.255 13.335 ;
      RECT 39.465 6.4 39.665 13.335 ;
      RECT 68.165 10.035 68.365 13.335 ;
      RECT 8.715 12.465 8.915 14.04 ;
      RECT 38.235 6.845 38.435 14.04 ;
      RECT 39.875 6.275 40.075 14.04 ;
      RECT 40.285 11.445 40.485 14.04 ;
      RECT 10.765 12.425 10.965 14.595 ;
      RECT 64.475 7.4 64.675 14.595 ;
      RECT 66.525 11.4 66.725 14.595 ;
      RECT 67.755 12.465 67.955 14.595 ;
      RECT 30.445 7.4 30.645 15.255 ;
      POLYGON 47.665 5.11 47.665 15.255 48.275 15.255 48.275 5.11 48.075 5.11 48.075 15.11 47.865 15.11 47.865 5.11 ;
      RECT 48.485 8.205 48.685 15.4 ;
      RECT 68.985 12.42 69.185 15.4 ;
  END
END fsinv_x4

END LIBRARY
