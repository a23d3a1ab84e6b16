# fsinv_x4: written by nodal_slice.build; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fsinv_x4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN fsinv_x4 0 0 ;
  SIZE 80 BY 17.295 ;
  SYMMETRY Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 67.755 16.575 67.955 17.295 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 38.645 16.575 39.255 17.295 ;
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
      RECT 1 0.905 75.72 1.115 ;
      POLYGON 69.2 1.5 69.2 2.73 69.46 2.73 69.46 1.71 70.86 1.71 70.86 2.73 71.12 2.73 71.12 1.71 72.52 1.71 72.52 2.73 72.78 2.73 72.78 1.71 74.18 1.71 74.18 2.73 74.44 2.73 74.44 1.5 ;
      POLYGON 50.44 1.5 50.44 3.06 50.7 3.06 50.7 2.04 52.1 2.04 52.1 3.06 52.36 3.06 52.36 2.04 53.76 2.04 53.76 3.06 54.02 3.06 54.02 2.04 55.42 2.04 55.42 3.06 55.68 3.06 55.68 2.04 57.08 2.04 57.08 3.06 57.34 3.06 57.34 2.04 58.74 2.04 58.74 3.06 59 3.06 59 1.5 ;
      RECT 74.62 2.865 75.73 3.075 ;
      POLYGON 70.03 1.89 70.03 3.12 73.61 3.12 73.61 1.89 73.35 1.89 73.35 2.91 71.95 2.91 71.95 1.89 71.69 1.89 71.69 2.91 70.29 2.91 70.29 1.89 ;
      RECT 59.18 3.525 60.29 3.735 ;
      POLYGON 51.27 2.22 51.27 3.78 58.17 3.78 58.17 2.22 57.91 2.22 57.91 3.24 56.51 3.24 56.51 2.22 56.25 2.22 56.25 3.24 54.85 3.24 54.85 2.22 54.59 2.22 54.59 3.24 53.19 3.24 53.19 2.22 52.93 2.22 52.93 3.24 51.53 3.24 51.53 2.22 ;
      RECT 29.885 3.57 31.835 3.81 ;
      RECT 36.895 3.57 38.845 3.81 ;
      RECT 3.355 3.82 7.055 4.26 ;
      RECT 12.215 3.82 15.915 4.26 ;
      RECT 21.075 3.82 24.775 4.26 ;
      RECT 43.955 3.82 47.655 4.26 ;
      RECT 62.715 3.82 66.415 4.26 ;
      RECT 30.51 4.045 31.21 5.6 ;
      RECT 37.52 4.045 38.22 5.6 ;
      RECT 3.93 4.51 4.63 6.065 ;
      RECT 5.78 4.51 6.48 6.065 ;
      RECT 12.79 4.51 13.49 6.065 ;
      RECT 14.64 4.51 15.34 6.065 ;
      RECT 21.65 4.51 22.35 6.065 ;
      RECT 23.5 4.51 24.2 6.065 ;
      RECT 44.53 4.51 45.23 6.065 ;
      RECT 46.38 4.51 47.08 6.065 ;
      RECT 63.29 4.51 63.99 6.065 ;
      RECT 65.14 4.51 65.84 6.065 ;
      RECT 29.935 5.84 31.785 6.08 ;
      RECT 36.945 5.84 38.795 6.08 ;
      RECT 3.305 6.3 7.105 6.54 ;
      RECT 12.165 6.3 15.965 6.54 ;
      RECT 21.025 6.3 24.825 6.54 ;
      RECT 43.905 6.3 47.705 6.54 ;
      RECT 62.665 6.3 66.465 6.54 ;
      RECT 6.62 6.76 70.46 7.19 ;
      RECT 6.21 7.41 69.64 8.35 ;
      RECT 59.92 8.57 74.97 8.78 ;
      RECT 1.385 9 43.805 9.21 ;
      RECT 44.875 9.59 74.375 9.8 ;
      POLYGON 54.85 10.095 54.85 11.325 55.11 11.325 55.11 10.305 55.96 10.305 55.96 10.095 ;
      RECT 56.12 11.46 57.23 11.67 ;
      POLYGON 55.68 10.485 55.68 11.505 54.83 11.505 54.83 11.715 55.94 11.715 55.94 10.485 ;
      POLYGON 1.26 9.595 1.26 11.845 1.52 11.845 1.52 9.805 2.92 9.805 2.92 11.845 3.18 11.845 3.18 9.595 ;
      POLYGON 18.54 9.595 18.54 11.845 18.8 11.845 18.8 9.805 23.3 9.805 23.3 11.845 23.56 11.845 23.56 9.805 28.06 9.805 28.06 11.845 28.32 11.845 28.32 9.805 32.82 9.805 32.82 11.845 33.08 11.845 33.08 9.805 37.58 9.805 37.58 11.845 37.84 11.845 37.84 9.805 42.34 9.805 42.34 11.845 42.6 11.845 42.6 9.595 ;
      RECT 6.845 11.665 8.795 11.905 ;
      RECT 13.855 11.665 15.805 11.905 ;
      RECT 3.36 11.98 4.47 12.19 ;
      RECT 42.78 11.98 43.89 12.19 ;
      POLYGON 2.09 9.985 2.09 12.025 1.665 12.025 1.665 12.235 2.775 12.235 2.775 12.025 2.35 12.025 2.35 9.985 ;
      POLYGON 20.92 9.985 20.92 12.235 40.22 12.235 40.22 9.985 39.96 9.985 39.96 12.025 35.46 12.025 35.46 9.985 35.2 9.985 35.2 12.025 30.7 12.025 30.7 9.985 30.44 9.985 30.44 12.025 25.94 12.025 25.94 9.985 25.68 9.985 25.68 12.025 21.18 12.025 21.18 9.985 ;
      POLYGON 44.8 10.095 44.8 12.685 45.06 12.685 45.06 10.305 46.46 10.305 46.46 12.685 46.72 12.685 46.72 10.305 48.12 10.305 48.12 12.685 48.38 12.685 48.38 10.305 49.78 10.305 49.78 12.685 50.04 12.685 50.04 10.305 51.44 10.305 51.44 12.685 51.7 12.685 51.7 10.305 53.1 10.305 53.1 12.685 53.36 12.685 53.36 10.095 ;
      RECT 53.54 12.82 54.65 13.03 ;
      POLYGON 57.41 10.115 57.41 13.045 57.67 13.045 57.67 10.325 62.17 10.325 62.17 13.045 62.43 13.045 62.43 10.115 ;
      POLYGON 66.28 10.115 66.28 13.045 66.54 13.045 66.54 10.325 67.94 10.325 67.94 13.045 68.2 13.045 68.2 10.325 69.6 10.325 69.6 13.045 69.86 13.045 69.86 10.325 71.26 10.325 71.26 13.045 71.52 13.045 71.52 10.325 72.92 10.325 72.92 13.045 73.18 13.045 73.18 10.115 ;
      POLYGON 45.63 10.485 45.63 13.075 52.53 13.075 52.53 10.485 52.27 10.485 52.27 12.865 50.87 12.865 50.87 10.485 50.61 10.485 50.61 12.865 49.21 12.865 49.21 10.485 48.95 10.485 48.95 12.865 47.55 12.865 47.55 10.485 47.29 10.485 47.29 12.865 45.89 12.865 45.89 10.485 ;
      RECT 64.99 13.22 66.1 13.43 ;
      RECT 73.36 13.22 74.47 13.43 ;
      POLYGON 59.79 10.505 59.79 13.435 64.81 13.435 64.81 10.505 64.55 10.505 64.55 13.225 60.05 13.225 60.05 10.505 ;
      POLYGON 67.11 10.505 67.11 13.435 72.35 13.435 72.35 10.505 72.09 10.505 72.09 13.225 70.69 13.225 70.69 10.505 70.43 10.505 70.43 13.225 69.03 13.225 69.03 10.505 68.77 10.505 68.77 13.225 67.37 13.225 67.37 10.505 ;
      RECT 7.47 12.14 8.17 13.695 ;
      RECT 14.48 12.14 15.18 13.695 ;
      RECT 6.895 13.935 8.745 14.175 ;
      RECT 13.905 13.935 15.755 14.175 ;
      RECT 2.52 14.495 25.77 14.705 ;
      RECT 54.18 14.395 66.77 14.805 ;
      RECT 2.11 15.025 55.29 15.235 ;
      RECT 67.71 15.025 73.74 15.235 ;
      RECT 7.85 15.455 67.59 15.885 ;
      RECT 4.16 16.105 56.52 17.045 ;
    LAYER Metal2 ;
      RECT 1.075 0.91 75.595 1.11 ;
      RECT 50.275 1.67 59.195 1.87 ;
      RECT 3.535 3.94 7.125 4.14 ;
      RECT 12.145 3.94 15.735 4.14 ;
      RECT 21.165 3.94 24.755 4.14 ;
      RECT 44.125 3.94 47.715 4.14 ;
      RECT 62.575 3.94 66.575 4.14 ;
      RECT 6.665 6.275 6.865 7.12 ;
      RECT 15.685 6.275 15.885 7.12 ;
      RECT 24.295 6.275 24.495 7.12 ;
      RECT 30.855 5.815 31.055 7.12 ;
      RECT 43.975 6.275 44.175 7.12 ;
      RECT 62.835 6.275 63.035 7.12 ;
      RECT 70.215 2.87 70.415 7.12 ;
      POLYGON 3.355 4.51 3.355 6.065 6.255 6.065 6.255 8.025 6.455 8.025 6.455 6.065 7.055 6.065 7.055 4.51 ;
      POLYGON 12.215 4.51 12.215 6.065 15.275 6.065 15.275 8.025 15.475 8.025 15.475 6.065 15.915 6.065 15.915 4.51 ;
      POLYGON 21.075 4.51 21.075 6.065 23.885 6.065 23.885 8.025 24.085 8.025 24.085 6.065 24.775 6.065 24.775 4.51 ;
      POLYGON 31.265 3.545 31.265 4.045 29.935 4.045 29.935 5.6 31.265 5.6 31.265 8.025 31.465 8.025 31.465 5.6 31.785 5.6 31.785 4.045 31.465 4.045 31.465 3.545 ;
      POLYGON 43.955 4.51 43.955 6.065 44.385 6.065 44.385 8.025 44.585 8.025 44.585 6.065 47.655 6.065 47.655 4.51 ;
      RECT 51.355 3.365 51.555 8.025 ;
      RECT 51.765 3.365 51.965 8.025 ;
      POLYGON 62.715 4.51 62.715 6.065 63.245 6.065 63.245 8.025 63.445 8.025 63.445 6.065 66.415 6.065 66.415 4.51 ;
      RECT 69.395 1.46 69.595 8.025 ;
      RECT 59.965 3.485 60.165 8.82 ;
      RECT 74.725 2.825 74.925 8.82 ;
      RECT 2.565 9.555 2.765 14.745 ;
      RECT 19.375 3.055 19.575 14.745 ;
      RECT 19.785 3.055 19.985 14.745 ;
      RECT 20.195 3.055 20.395 14.745 ;
      RECT 20.605 3.055 20.805 14.745 ;
      RECT 22.245 8.96 22.445 14.745 ;
      RECT 25.115 3.055 25.315 14.745 ;
      RECT 25.525 3.055 25.725 14.745 ;
      RECT 54.225 6.4 54.425 14.745 ;
      RECT 54.635 6.4 54.835 14.745 ;
      RECT 55.455 6.4 55.655 14.745 ;
      RECT 55.865 6.4 56.065 14.745 ;
      RECT 56.685 6.4 56.885 14.745 ;
      RECT 57.095 6.4 57.295 14.745 ;
      RECT 57.505 6.4 57.705 14.745 ;
      RECT 57.915 6.4 58.115 14.745 ;
      RECT 58.325 6.4 58.525 14.745 ;
      RECT 58.735 6.4 58.935 14.745 ;
      RECT 59.145 6.4 59.345 14.745 ;
      RECT 59.555 6.4 59.755 14.745 ;
      RECT 59.965 13.185 60.165 14.745 ;
      RECT 60.375 6.4 60.575 14.745 ;
      RECT 60.785 6.4 60.985 14.745 ;
      RECT 61.195 6.4 61.395 14.745 ;
      RECT 61.605 6.4 61.805 14.745 ;
      RECT 62.015 6.4 62.215 14.745 ;
      RECT 62.425 6.4 62.625 14.745 ;
      RECT 63.655 6.4 63.855 14.745 ;
      RECT 64.065 6.4 64.265 14.745 ;
      RECT 64.475 6.4 64.675 14.745 ;
      RECT 66.525 10.075 66.725 14.745 ;
      RECT 2.155 11.985 2.355 15.275 ;
      RECT 53.815 12.78 54.015 15.275 ;
      RECT 55.045 11.465 55.245 15.275 ;
      RECT 73.495 13.18 73.695 15.275 ;
      RECT 7.895 13.91 8.095 15.815 ;
      RECT 14.865 13.91 15.065 15.815 ;
      RECT 37.825 5.815 38.025 15.815 ;
      RECT 38.645 6.83 38.845 15.815 ;
      RECT 43.155 11.94 43.355 15.815 ;
      RECT 46.025 12.825 46.225 15.815 ;
      RECT 65.295 13.18 65.495 15.815 ;
      RECT 67.345 13.185 67.545 15.815 ;
      POLYGON 39.055 7.735 39.055 16.43 38.645 16.43 38.645 16.575 39.255 16.575 39.255 7.735 ;
      RECT 67.755 8.53 67.955 16.575 ;
      RECT 4.205 11.94 4.405 16.72 ;
      POLYGON 8.305 11.64 8.305 12.14 6.895 12.14 6.895 13.695 8.305 13.695 8.305 16.72 8.505 16.72 8.505 13.695 8.745 13.695 8.745 12.14 8.505 12.14 8.505 11.64 ;
      POLYGON 15.275 11.64 15.275 12.14 13.905 12.14 13.905 13.695 15.275 13.695 15.275 16.72 15.475 16.72 15.475 13.695 15.755 13.695 15.755 12.14 15.475 12.14 15.475 11.64 ;
      POLYGON 38.235 3.545 38.235 4.045 36.945 4.045 36.945 5.6 38.235 5.6 38.235 16.72 38.435 16.72 38.435 5.6 38.795 5.6 38.795 4.045 38.435 4.045 38.435 3.545 ;
      RECT 39.465 7.735 39.665 16.72 ;
      RECT 45.205 10.055 45.405 16.72 ;
      RECT 56.275 11.42 56.475 16.72 ;
  END
END fsinv_x4

END LIBRARY
