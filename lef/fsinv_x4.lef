# fsinv_x4: written by nodal_slice.build; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fsinv_x4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN fsinv_x4 0 0 ;
  SIZE 80 BY 17.66 ;
  SYMMETRY Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.325 16.94 17.525 17.66 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 37.825 16.94 38.435 17.66 ;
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
      RECT 1.445 0.905 76.505 1.115 ;
      POLYGON 65.72 1.59 65.72 3.84 65.98 3.84 65.98 1.8 66.83 1.8 66.83 1.59 ;
      RECT 10.165 3.66 12.115 3.9 ;
      RECT 17.175 3.66 19.125 3.9 ;
      RECT 54.025 3.66 55.975 3.9 ;
      RECT 61.035 3.66 62.985 3.9 ;
      RECT 66.99 3.975 68.1 4.185 ;
      POLYGON 1.26 1.59 1.26 4.2 1.52 4.2 1.52 2.16 2.92 2.16 2.92 4.2 3.18 4.2 3.18 2.16 4.58 2.16 4.58 4.2 4.84 4.2 4.84 2.16 6.24 2.16 6.24 4.2 6.5 4.2 6.5 1.59 ;
      POLYGON 66.55 1.98 66.55 4.02 65.7 4.02 65.7 4.23 66.81 4.23 66.81 1.98 ;
      RECT 27.495 3.91 31.195 4.35 ;
      RECT 36.355 3.91 40.055 4.35 ;
      RECT 45.215 3.91 48.915 4.35 ;
      RECT 70.525 3.91 74.225 4.35 ;
      POLYGON 21.86 1.61 21.86 4.54 22.12 4.54 22.12 1.82 23.52 1.82 23.52 4.54 23.78 4.54 23.78 1.61 ;
      RECT 6.68 4.695 7.79 4.905 ;
      RECT 23.96 4.715 25.07 4.925 ;
      POLYGON 22.69 2 22.69 4.72 22.265 4.72 22.265 4.93 23.375 4.93 23.375 4.72 22.95 4.72 22.95 2 ;
      POLYGON 2.09 2.34 2.09 4.95 5.67 4.95 5.67 2.34 5.41 2.34 5.41 4.38 4.01 4.38 4.01 2.34 3.75 2.34 3.75 4.38 2.35 4.38 2.35 2.34 ;
      RECT 10.79 4.135 11.49 5.69 ;
      RECT 17.8 4.135 18.5 5.69 ;
      RECT 54.65 4.135 55.35 5.69 ;
      RECT 61.66 4.135 62.36 5.69 ;
      RECT 28.07 4.6 28.77 6.155 ;
      RECT 29.92 4.6 30.62 6.155 ;
      RECT 36.93 4.6 37.63 6.155 ;
      RECT 38.78 4.6 39.48 6.155 ;
      RECT 45.79 4.6 46.49 6.155 ;
      RECT 47.64 4.6 48.34 6.155 ;
      RECT 71.1 4.6 71.8 6.155 ;
      RECT 72.95 4.6 73.65 6.155 ;
      RECT 10.215 5.93 12.065 6.17 ;
      RECT 17.225 5.93 19.075 6.17 ;
      RECT 54.075 5.93 55.925 6.17 ;
      RECT 61.085 5.93 62.935 6.17 ;
      RECT 27.445 6.39 31.245 6.63 ;
      RECT 36.305 6.39 40.105 6.63 ;
      RECT 45.165 6.39 48.965 6.63 ;
      RECT 70.475 6.39 74.275 6.63 ;
      RECT 4.57 6.85 71.28 7.82 ;
      RECT 7.44 8.04 24.54 8.25 ;
      RECT 56.23 8.04 66.36 8.25 ;
      RECT 11.13 8.47 70.87 8.94 ;
      RECT 1.415 9.16 19.355 9.37 ;
      RECT 20.4 9.75 67.92 9.96 ;
      POLYGON 47.08 10.255 47.08 10.805 47.34 10.805 47.34 10.465 48.74 10.465 48.74 10.805 49 10.805 49 10.465 50.4 10.465 50.4 10.805 50.66 10.805 50.66 10.255 ;
      RECT 50.84 10.94 51.95 11.15 ;
      POLYGON 47.91 10.645 47.91 11.195 49.83 11.195 49.83 10.645 49.57 10.645 49.57 10.985 48.17 10.985 48.17 10.645 ;
      POLYGON 28.75 10.255 28.75 11.825 29.01 11.825 29.01 10.465 30.41 10.465 30.41 11.825 30.67 11.825 30.67 10.465 32.07 10.465 32.07 11.825 32.33 11.825 32.33 10.465 33.73 10.465 33.73 11.825 33.99 11.825 33.99 10.465 35.39 10.465 35.39 11.825 35.65 11.825 35.65 10.465 37.05 10.465 37.05 11.825 37.31 11.825 37.31 10.465 38.71 10.465 38.71 11.825 38.97 11.825 38.97 10.465 40.37 10.465 40.37 11.825 40.63 11.825 40.63 10.465 42.03 10.465 42.03 11.825 42.29 11.825 42.29 10.465 43.69 10.465 43.69 11.825 43.95 11.825 43.95 10.465 45.35 10.465 45.35 11.825 45.61 11.825 45.61 10.255 ;
      RECT 45.79 11.98 46.9 12.19 ;
      POLYGON 29.58 10.645 29.58 12.215 44.78 12.215 44.78 10.645 44.52 10.645 44.52 12.005 43.12 12.005 43.12 10.645 42.86 10.645 42.86 12.005 41.46 12.005 41.46 10.645 41.2 10.645 41.2 12.005 39.8 12.005 39.8 10.645 39.54 10.645 39.54 12.005 38.14 12.005 38.14 10.645 37.88 10.645 37.88 12.005 36.48 12.005 36.48 10.645 36.22 10.645 36.22 12.005 34.82 12.005 34.82 10.645 34.56 10.645 34.56 12.005 33.16 12.005 33.16 10.645 32.9 10.645 32.9 12.005 31.5 12.005 31.5 10.645 31.24 10.645 31.24 12.005 29.84 12.005 29.84 10.645 ;
      POLYGON 20.38 10.255 20.38 12.505 20.64 12.505 20.64 10.465 22.04 10.465 22.04 12.505 22.3 12.505 22.3 10.465 23.7 10.465 23.7 12.505 23.96 12.505 23.96 10.465 25.36 10.465 25.36 12.505 25.62 12.505 25.62 10.465 27.02 10.465 27.02 12.505 27.28 12.505 27.28 10.255 ;
      POLYGON 52.13 10.255 52.13 12.505 52.39 12.505 52.39 10.465 56.89 10.465 56.89 12.505 57.15 12.505 57.15 10.465 61.65 10.465 61.65 12.505 61.91 12.505 61.91 10.465 66.41 10.465 66.41 12.505 66.67 12.505 66.67 10.255 ;
      RECT 66.85 12.64 67.96 12.85 ;
      RECT 27.46 12.645 28.57 12.855 ;
      POLYGON 21.21 10.645 21.21 12.895 26.45 12.895 26.45 10.645 26.19 10.645 26.19 12.685 24.79 12.685 24.79 10.645 24.53 10.645 24.53 12.685 23.13 12.685 23.13 10.645 22.87 10.645 22.87 12.685 21.47 12.685 21.47 10.645 ;
      POLYGON 54.51 10.645 54.51 12.895 64.29 12.895 64.29 10.645 64.03 10.645 64.03 12.685 59.53 12.685 59.53 10.645 59.27 10.645 59.27 12.685 54.77 12.685 54.77 10.645 ;
      POLYGON 1.26 9.855 1.26 13.805 1.52 13.805 1.52 10.065 6.02 10.065 6.02 13.805 6.28 13.805 6.28 10.065 10.78 10.065 10.78 13.805 11.04 13.805 11.04 10.065 15.54 10.065 15.54 13.805 15.8 13.805 15.8 9.855 ;
      RECT 18.36 13.97 19.47 14.18 ;
      POLYGON 3.64 10.245 3.64 14.195 18.18 14.195 18.18 10.245 17.92 10.245 17.92 13.985 13.42 13.985 13.42 10.245 13.16 10.245 13.16 13.985 8.66 13.985 8.66 10.245 8.4 10.245 8.4 13.985 3.9 13.985 3.9 10.245 ;
      RECT 7.85 14.535 13.06 14.745 ;
      RECT 26.71 14.415 54.88 14.865 ;
      RECT 37.78 15.085 51.19 16.055 ;
      RECT 17.28 16.275 27.82 16.485 ;
      RECT 46.39 16.275 56.52 16.485 ;
      RECT 18.92 16.705 67.18 17.175 ;
    LAYER Metal2 ;
      RECT 1.485 0.91 76.415 1.11 ;
      RECT 65.855 1.595 66.985 1.795 ;
      RECT 1.075 1.775 6.715 1.975 ;
      RECT 27.315 4.03 31.315 4.23 ;
      RECT 36.335 4.03 39.925 4.23 ;
      RECT 45.355 4.03 48.945 4.23 ;
      RECT 70.365 4.03 74.365 4.23 ;
      RECT 4.615 4.52 4.815 7.48 ;
      RECT 5.025 4.52 5.225 7.48 ;
      POLYGON 11.585 3.635 11.585 4.135 10.215 4.135 10.215 5.69 11.585 5.69 11.585 7.48 11.785 7.48 11.785 5.69 12.065 5.69 12.065 4.135 11.785 4.135 11.785 3.635 ;
      POLYGON 18.555 3.635 18.555 4.135 17.225 4.135 17.225 5.69 18.555 5.69 18.555 7.48 18.755 7.48 18.755 5.69 19.075 5.69 19.075 4.135 18.755 4.135 18.755 3.635 ;
      RECT 23.475 1.57 23.675 7.48 ;
      POLYGON 27.495 4.6 27.495 6.155 30.445 6.155 30.445 7.48 30.645 7.48 30.645 6.155 31.195 6.155 31.195 4.6 ;
      POLYGON 45.215 4.6 45.215 6.155 46.025 6.155 46.025 7.48 46.225 7.48 46.225 6.155 48.915 6.155 48.915 4.6 ;
      POLYGON 54.225 3.635 54.225 4.135 54.075 4.135 54.075 5.69 54.225 5.69 54.225 7.48 54.425 7.48 54.425 5.69 55.925 5.69 55.925 4.135 54.425 4.135 54.425 3.635 ;
      POLYGON 61.195 3.635 61.195 4.135 61.085 4.135 61.085 5.69 61.195 5.69 61.195 7.48 61.395 7.48 61.395 5.69 62.935 5.69 62.935 4.135 61.395 4.135 61.395 3.635 ;
      RECT 67.345 3.935 67.545 7.48 ;
      POLYGON 70.525 4.6 70.525 6.155 71.035 6.155 71.035 7.48 71.235 7.48 71.235 6.155 74.225 6.155 74.225 4.6 ;
      RECT 7.485 4.655 7.685 8.29 ;
      RECT 24.295 4.675 24.495 8.29 ;
      RECT 66.115 3.98 66.315 8.29 ;
      RECT 11.175 5.905 11.375 8.85 ;
      RECT 18.145 5.905 18.345 8.85 ;
      RECT 23.065 4.68 23.265 8.85 ;
      RECT 30.855 6.365 31.055 8.85 ;
      RECT 39.465 6.365 39.665 8.85 ;
      RECT 45.615 6.365 45.815 8.85 ;
      RECT 54.635 5.905 54.835 8.85 ;
      RECT 61.605 5.905 61.805 8.85 ;
      RECT 70.625 6.365 70.825 8.85 ;
      RECT 7.895 3.055 8.095 14.785 ;
      RECT 8.305 3.055 8.505 14.785 ;
      RECT 8.715 3.055 8.915 14.785 ;
      RECT 9.125 3.055 9.325 14.785 ;
      RECT 9.535 3.055 9.735 14.785 ;
      RECT 10.355 9.12 10.555 14.785 ;
      RECT 12.405 3.055 12.605 14.785 ;
      RECT 12.815 3.055 13.015 14.785 ;
      RECT 26.755 10.215 26.955 14.785 ;
      RECT 40.695 6.4 40.895 14.785 ;
      RECT 41.105 6.4 41.305 14.785 ;
      RECT 41.515 6.4 41.715 14.785 ;
      RECT 41.925 6.4 42.125 14.785 ;
      RECT 42.745 6.4 42.945 14.785 ;
      RECT 43.155 6.4 43.355 14.785 ;
      RECT 43.565 6.4 43.765 14.785 ;
      RECT 43.975 6.4 44.175 14.785 ;
      RECT 44.385 6.4 44.585 14.785 ;
      RECT 44.795 6.4 44.995 14.785 ;
      RECT 45.205 6.4 45.405 14.785 ;
      RECT 46.845 6.4 47.045 14.785 ;
      RECT 47.255 6.4 47.455 14.785 ;
      RECT 52.175 10.215 52.375 14.785 ;
      RECT 54.635 12.645 54.835 14.785 ;
      RECT 38.645 7.19 38.845 15.715 ;
      RECT 50.945 10.9 51.145 15.715 ;
      RECT 27.575 12.605 27.775 16.525 ;
      RECT 46.435 11.94 46.635 16.525 ;
      RECT 49.305 10.945 49.505 16.525 ;
      RECT 56.275 8 56.475 16.525 ;
      RECT 17.325 8 17.525 16.94 ;
      POLYGON 36.355 4.6 36.355 6.155 38.235 6.155 38.235 15.425 38.025 15.425 38.025 7.19 37.825 7.19 37.825 16.94 38.435 16.94 38.435 6.155 40.055 6.155 40.055 4.6 ;
      RECT 18.965 13.93 19.165 17.085 ;
      RECT 25.935 12.645 26.135 17.085 ;
      RECT 40.285 8.56 40.485 17.085 ;
      RECT 42.335 8.56 42.535 17.085 ;
      RECT 66.935 12.6 67.135 17.085 ;
  END
END fsinv_x4

END LIBRARY
