# fsinv_x4: written by nodal_slice.build; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fsinv_x4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN fsinv_x4 0 0 ;
  SIZE 80 BY 17.58 ;
  SYMMETRY Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 68.575 16.86 68.775 17.58 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.055 16.86 39.665 17.58 ;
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
      RECT 1.045 0.905 76.445 1.115 ;
      POLYGON 34.57 1.5 34.57 2.73 34.83 2.73 34.83 1.71 36.23 1.71 36.23 2.73 36.49 2.73 36.49 1.71 37.89 1.71 37.89 2.73 38.15 2.73 38.15 1.5 ;
      POLYGON 55.36 1.5 55.36 2.73 55.62 2.73 55.62 1.71 57.02 1.71 57.02 2.73 57.28 2.73 57.28 1.71 58.68 1.71 58.68 2.73 58.94 2.73 58.94 1.71 60.34 1.71 60.34 2.73 60.6 2.73 60.6 1.5 ;
      RECT 38.33 2.865 39.44 3.075 ;
      RECT 60.78 2.865 61.89 3.075 ;
      POLYGON 35.4 1.89 35.4 3.12 37.32 3.12 37.32 1.89 37.06 1.89 37.06 2.91 35.66 2.91 35.66 1.89 ;
      POLYGON 56.19 1.89 56.19 3.12 59.77 3.12 59.77 1.89 59.51 1.89 59.51 2.91 58.11 2.91 58.11 1.89 57.85 1.89 57.85 2.91 56.45 2.91 56.45 1.89 ;
      RECT 29.885 3.57 31.835 3.81 ;
      RECT 41.815 3.57 43.765 3.81 ;
      POLYGON 70.8 1.5 70.8 4.08 71.06 4.08 71.06 2.04 72.46 2.04 72.46 4.08 72.72 4.08 72.72 2.04 74.12 2.04 74.12 4.08 74.38 4.08 74.38 1.5 ;
      RECT 3.355 3.82 7.055 4.26 ;
      RECT 12.215 3.82 15.915 4.26 ;
      RECT 21.075 3.82 24.775 4.26 ;
      RECT 48.875 3.82 52.575 4.26 ;
      RECT 64.315 3.82 68.015 4.26 ;
      RECT 75.39 4.545 76.5 4.755 ;
      POLYGON 71.63 2.22 71.63 4.8 75.21 4.8 75.21 2.22 74.95 2.22 74.95 4.26 73.55 4.26 73.55 2.22 73.29 2.22 73.29 4.26 71.89 4.26 71.89 2.22 ;
      RECT 30.51 4.045 31.21 5.6 ;
      RECT 42.44 4.045 43.14 5.6 ;
      RECT 3.93 4.51 4.63 6.065 ;
      RECT 5.78 4.51 6.48 6.065 ;
      RECT 12.79 4.51 13.49 6.065 ;
      RECT 14.64 4.51 15.34 6.065 ;
      RECT 21.65 4.51 22.35 6.065 ;
      RECT 23.5 4.51 24.2 6.065 ;
      RECT 49.45 4.51 50.15 6.065 ;
      RECT 51.3 4.51 52 6.065 ;
      RECT 64.89 4.51 65.59 6.065 ;
      RECT 66.74 4.51 67.44 6.065 ;
      RECT 29.935 5.84 31.785 6.08 ;
      RECT 41.865 5.84 43.715 6.08 ;
      RECT 3.305 6.3 7.105 6.54 ;
      RECT 12.165 6.3 15.965 6.54 ;
      RECT 21.025 6.3 24.825 6.54 ;
      RECT 48.825 6.3 52.625 6.54 ;
      RECT 64.265 6.3 68.065 6.54 ;
      RECT 6.62 6.76 64.72 7.19 ;
      RECT 6.21 7.41 72.51 8.35 ;
      RECT 36.96 8.57 38.48 8.78 ;
      RECT 61.56 8.57 75.79 8.78 ;
      RECT 0.99 9 30.83 9.21 ;
      RECT 31.765 9.59 76.565 9.8 ;
      POLYGON 31.74 10.025 31.74 11.255 32 11.255 32 10.235 32.85 10.235 32.85 10.025 ;
      POLYGON 45.99 10.025 45.99 11.255 46.25 11.255 46.25 10.235 50.75 10.235 50.75 11.255 51.01 11.255 51.01 10.235 55.51 10.235 55.51 11.255 55.77 11.255 55.77 10.235 60.27 10.235 60.27 11.255 60.53 11.255 60.53 10.235 65.03 10.235 65.03 11.255 65.29 11.255 65.29 10.025 ;
      RECT 33.01 11.39 34.12 11.6 ;
      RECT 65.47 11.39 66.58 11.6 ;
      POLYGON 32.57 10.415 32.57 11.435 31.72 11.435 31.72 11.645 32.83 11.645 32.83 10.415 ;
      POLYGON 48.37 10.415 48.37 11.645 62.91 11.645 62.91 10.415 62.65 10.415 62.65 11.435 58.15 11.435 58.15 10.415 57.89 10.415 57.89 11.435 53.39 11.435 53.39 10.415 53.13 10.415 53.13 11.435 48.63 11.435 48.63 10.415 ;
      RECT 3.305 11.685 5.255 11.925 ;
      RECT 10.315 11.685 12.265 11.925 ;
      POLYGON 34.3 10.025 34.3 12.275 34.56 12.275 34.56 10.235 35.96 10.235 35.96 12.275 36.22 12.275 36.22 10.235 37.62 10.235 37.62 12.275 37.88 12.275 37.88 10.235 39.28 10.235 39.28 12.275 39.54 12.275 39.54 10.235 40.94 10.235 40.94 12.275 41.2 12.275 41.2 10.235 42.6 10.235 42.6 12.275 42.86 12.275 42.86 10.235 44.26 10.235 44.26 12.275 44.52 12.275 44.52 10.025 ;
      POLYGON 66.76 10.025 66.76 12.615 67.02 12.615 67.02 10.235 68.42 10.235 68.42 12.615 68.68 12.615 68.68 10.235 70.08 10.235 70.08 12.615 70.34 12.615 70.34 10.235 71.74 10.235 71.74 12.615 72 12.615 72 10.235 73.4 10.235 73.4 12.615 73.66 12.615 73.66 10.235 75.06 10.235 75.06 12.615 75.32 12.615 75.32 10.025 ;
      RECT 44.7 12.41 45.81 12.62 ;
      POLYGON 35.13 10.415 35.13 12.665 43.69 12.665 43.69 10.415 43.43 10.415 43.43 12.455 42.03 12.455 42.03 10.415 41.77 10.415 41.77 12.455 40.37 12.455 40.37 10.415 40.11 10.415 40.11 12.455 38.71 12.455 38.71 10.415 38.45 10.415 38.45 12.455 37.05 12.455 37.05 10.415 36.79 10.415 36.79 12.455 35.39 12.455 35.39 10.415 ;
      RECT 75.5 12.75 76.61 12.96 ;
      POLYGON 67.59 10.415 67.59 13.005 74.49 13.005 74.49 10.415 74.23 10.415 74.23 12.795 72.83 12.795 72.83 10.415 72.57 10.415 72.57 12.795 71.17 12.795 71.17 10.415 70.91 10.415 70.91 12.795 69.51 12.795 69.51 10.415 69.25 10.415 69.25 12.795 67.85 12.795 67.85 10.415 ;
      POLYGON 15 9.615 15 13.225 15.26 13.225 15.26 9.825 19.76 9.825 19.76 13.225 20.02 13.225 20.02 9.825 24.52 9.825 24.52 13.225 24.78 13.225 24.78 9.825 29.28 9.825 29.28 13.225 29.54 13.225 29.54 9.615 ;
      RECT 29.72 13.36 30.83 13.57 ;
      POLYGON 17.38 10.005 17.38 13.615 27.16 13.615 27.16 10.005 26.9 10.005 26.9 13.405 22.4 13.405 22.4 10.005 22.14 10.005 22.14 13.405 17.64 13.405 17.64 10.005 ;
      RECT 3.93 12.16 4.63 13.715 ;
      RECT 10.94 12.16 11.64 13.715 ;
      RECT 3.355 13.955 5.205 14.195 ;
      RECT 10.365 13.955 12.215 14.195 ;
      RECT 15.64 14.415 18.8 14.625 ;
      RECT 32.45 14.415 45.04 14.625 ;
      RECT 68.53 14.415 75.79 14.625 ;
      RECT 4.57 14.845 68 15.275 ;
      RECT 4.16 15.495 40.53 16.435 ;
      RECT 32.04 16.655 67.18 17.065 ;
    LAYER Metal2 ;
      RECT 1.075 0.91 76.415 1.11 ;
      RECT 34.695 1.505 38.285 1.705 ;
      RECT 70.775 1.67 74.365 1.87 ;
      RECT 3.535 3.94 7.125 4.14 ;
      RECT 12.145 3.94 15.735 4.14 ;
      RECT 21.165 3.94 24.755 4.14 ;
      RECT 49.045 3.94 52.635 4.14 ;
      RECT 64.215 3.94 68.215 4.14 ;
      RECT 6.665 6.275 6.865 7.12 ;
      RECT 15.685 6.275 15.885 7.12 ;
      RECT 24.295 6.275 24.495 7.12 ;
      RECT 30.855 5.815 31.055 7.12 ;
      RECT 42.335 5.815 42.535 7.12 ;
      RECT 48.895 6.275 49.095 7.12 ;
      RECT 56.275 2.87 56.475 7.12 ;
      RECT 64.475 6.275 64.675 7.12 ;
      POLYGON 3.355 4.51 3.355 6.065 6.255 6.065 6.255 8.025 6.455 8.025 6.455 6.065 7.055 6.065 7.055 4.51 ;
      POLYGON 12.215 4.51 12.215 6.065 15.275 6.065 15.275 8.025 15.475 8.025 15.475 6.065 15.915 6.065 15.915 4.51 ;
      POLYGON 21.075 4.51 21.075 6.065 23.885 6.065 23.885 8.025 24.085 8.025 24.085 6.065 24.775 6.065 24.775 4.51 ;
      POLYGON 31.265 3.545 31.265 4.045 29.935 4.045 29.935 5.6 31.265 5.6 31.265 8.025 31.465 8.025 31.465 5.6 31.785 5.6 31.785 4.045 31.465 4.045 31.465 3.545 ;
      POLYGON 41.925 3.545 41.925 4.045 41.865 4.045 41.865 5.6 41.925 5.6 41.925 8.025 42.125 8.025 42.125 5.6 43.715 5.6 43.715 4.045 42.125 4.045 42.125 3.545 ;
      POLYGON 48.875 4.51 48.875 6.065 49.305 6.065 49.305 8.025 49.505 8.025 49.505 6.065 52.575 6.065 52.575 4.51 ;
      RECT 55.455 1.46 55.655 8.025 ;
      POLYGON 64.315 4.51 64.315 6.065 64.885 6.065 64.885 8.025 65.085 8.025 65.085 6.065 68.015 6.065 68.015 4.51 ;
      RECT 71.855 4.385 72.055 8.025 ;
      RECT 72.265 4.385 72.465 8.025 ;
      RECT 37.005 2.87 37.205 8.82 ;
      RECT 61.605 2.825 61.805 8.82 ;
      RECT 75.545 4.505 75.745 8.82 ;
      RECT 15.685 8.96 15.885 14.665 ;
      RECT 16.505 3.055 16.705 14.665 ;
      RECT 16.915 3.055 17.115 14.665 ;
      RECT 17.325 3.055 17.525 14.665 ;
      RECT 17.735 3.055 17.935 14.665 ;
      RECT 18.145 3.055 18.345 14.665 ;
      RECT 18.555 3.055 18.755 14.665 ;
      RECT 32.495 11.395 32.695 14.665 ;
      RECT 38.235 8.53 38.435 14.665 ;
      RECT 44.795 12.37 44.995 14.665 ;
      RECT 75.545 12.71 75.745 14.665 ;
      RECT 4.615 13.93 4.815 15.205 ;
      RECT 11.585 13.93 11.785 15.205 ;
      RECT 30.445 13.32 30.645 15.205 ;
      RECT 38.645 6.83 38.845 15.205 ;
      RECT 39.465 6.83 39.665 15.205 ;
      RECT 65.705 11.35 65.905 15.205 ;
      RECT 67.755 12.755 67.955 15.205 ;
      POLYGON 4.205 11.66 4.205 12.16 3.355 12.16 3.355 13.715 4.205 13.715 4.205 16.11 4.405 16.11 4.405 13.715 5.205 13.715 5.205 12.16 4.405 12.16 4.405 11.66 ;
      POLYGON 11.995 11.66 11.995 12.16 10.365 12.16 10.365 13.715 11.995 13.715 11.995 16.11 12.195 16.11 12.195 13.715 12.215 13.715 12.215 12.16 12.195 12.16 12.195 11.66 ;
      RECT 33.725 11.35 33.925 16.11 ;
      RECT 39.875 7.735 40.075 16.11 ;
      RECT 40.285 7.735 40.485 16.11 ;
      POLYGON 39.055 2.825 39.055 16.86 39.665 16.86 39.665 15.82 39.255 15.82 39.255 2.825 ;
      RECT 68.575 8.53 68.775 16.86 ;
      RECT 32.085 9.985 32.285 17.005 ;
      RECT 49.715 6.4 49.915 17.005 ;
      RECT 50.125 6.4 50.325 17.005 ;
      RECT 50.535 6.4 50.735 17.005 ;
      RECT 50.945 6.4 51.145 17.005 ;
      RECT 51.355 6.4 51.555 17.005 ;
      RECT 51.765 6.4 51.965 17.005 ;
      RECT 52.175 6.4 52.375 17.005 ;
      RECT 52.585 6.4 52.785 17.005 ;
      RECT 52.995 6.4 53.195 17.005 ;
      RECT 53.405 6.4 53.605 17.005 ;
      RECT 53.815 6.4 54.015 17.005 ;
      RECT 54.225 6.4 54.425 17.005 ;
      RECT 54.635 6.4 54.835 17.005 ;
      RECT 55.045 6.4 55.245 17.005 ;
      RECT 55.865 6.4 56.065 17.005 ;
      RECT 56.685 6.4 56.885 17.005 ;
      RECT 57.095 6.4 57.295 17.005 ;
      RECT 57.505 6.4 57.705 17.005 ;
      RECT 57.915 6.4 58.115 17.005 ;
      RECT 58.325 6.4 58.525 17.005 ;
      RECT 58.735 6.4 58.935 17.005 ;
      RECT 66.935 9.985 67.135 17.005 ;
  END
END fsinv_x4

END LIBRARY
