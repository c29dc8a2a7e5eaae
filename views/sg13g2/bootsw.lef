VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bootsw
  CLASS BLOCK ;
  FOREIGN bootsw 0 0 ;
  ORIGIN 0 0 ;
  SIZE 100.820 BY 81.470 ;
  SYMMETRY X Y ;
  PIN RF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 99.790 6.810 100.790 8.010 ;
    END
  END RF
  PIN BB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 64.660 0.030 90.440 0.630 ;
    END
  END BB
  PIN VBBS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 99.790 12.010 100.790 12.610 ;
    END
  END VBBS
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 15.390 6.090 16.690 12.330 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 17.590 1.030 18.590 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 1.030 0.630 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.030 0.030 100.190 0.630 ;
      RECT 24.060 17.070 53.430 17.370 ;
      RECT 24.460 11.330 53.430 11.630 ;
      RECT 1.030 17.590 53.840 18.590 ;
      RECT 100.190 0.030 100.790 12.110 ;
      RECT 75.405 1.570 75.615 6.570 ;
      RECT 62.600 6.790 90.900 7.290 ;
      RECT 62.600 0.850 92.500 1.350 ;
      RECT 75.585 11.850 75.795 16.850 ;
      RECT 58.030 17.070 78.840 17.370 ;
      RECT 58.030 11.330 79.340 11.630 ;
      RECT 57.620 17.590 78.460 18.590 ;
      RECT 79.560 11.510 100.190 12.110 ;
      RECT 78.840 11.630 79.340 17.370 ;
      RECT 77.115 11.850 77.325 16.850 ;
      RECT 77.625 11.850 77.835 16.850 ;
      RECT 78.135 11.850 78.345 16.850 ;
      RECT 80.855 12.850 81.065 16.850 ;
      RECT 81.365 12.850 81.575 16.850 ;
      RECT 81.875 12.850 82.085 16.850 ;
      RECT 82.385 12.850 82.595 16.850 ;
      RECT 82.895 12.850 83.105 16.850 ;
      RECT 83.405 12.850 83.615 16.850 ;
      RECT 83.915 12.850 84.125 16.850 ;
      RECT 84.425 12.850 84.635 16.850 ;
      RECT 84.935 12.850 85.145 16.850 ;
      RECT 85.445 12.850 85.655 16.850 ;
      RECT 85.955 12.850 86.165 16.850 ;
      RECT 86.465 12.850 86.675 16.850 ;
      RECT 86.975 12.850 87.185 16.850 ;
      RECT 87.485 12.850 87.695 16.850 ;
      RECT 87.995 12.850 88.205 16.850 ;
      RECT 88.505 12.850 88.715 16.850 ;
      RECT 89.015 12.850 89.225 16.850 ;
      RECT 89.525 12.850 89.735 16.850 ;
      RECT 90.035 12.850 90.245 16.850 ;
      RECT 90.545 12.850 90.755 16.850 ;
      RECT 91.055 12.850 91.265 16.850 ;
      RECT 91.565 12.850 91.775 16.850 ;
      RECT 92.075 12.850 92.285 16.850 ;
      RECT 92.585 12.850 92.795 16.850 ;
      RECT 93.095 12.850 93.305 16.850 ;
      RECT 93.605 12.850 93.815 16.850 ;
      RECT 94.115 12.850 94.325 16.850 ;
      RECT 94.625 12.850 94.835 16.850 ;
      RECT 95.135 12.850 95.345 16.850 ;
      RECT 95.645 12.850 95.855 16.850 ;
      RECT 97.345 12.850 97.555 16.850 ;
      RECT 97.855 12.850 98.065 16.850 ;
      RECT 98.365 12.850 98.575 16.850 ;
      RECT 98.875 12.850 99.085 16.850 ;
      RECT 99.385 12.850 99.595 16.850 ;
      RECT 76.095 11.850 76.305 16.850 ;
      RECT 80.360 12.330 95.560 12.630 ;
      RECT 79.560 12.330 80.360 17.070 ;
      RECT 79.560 17.070 95.560 17.370 ;
      RECT 96.850 17.070 99.300 17.370 ;
      RECT 96.450 12.330 99.300 12.630 ;
      RECT 96.450 12.630 96.850 17.690 ;
      RECT 76.605 11.850 76.815 16.850 ;
      RECT 51.985 11.850 52.195 16.850 ;
      RECT 52.495 11.850 52.705 16.850 ;
      RECT 53.005 11.850 53.215 16.850 ;
      RECT 53.515 11.850 53.725 16.850 ;
      RECT 57.735 11.850 57.945 16.850 ;
      RECT 58.245 11.850 58.455 16.850 ;
      RECT 58.755 11.850 58.965 16.850 ;
      RECT 59.265 11.850 59.475 16.850 ;
      RECT 59.775 11.850 59.985 16.850 ;
      RECT 60.285 11.850 60.495 16.850 ;
      RECT 60.795 11.850 61.005 16.850 ;
      RECT 61.305 11.850 61.515 16.850 ;
      RECT 61.815 11.850 62.025 16.850 ;
      RECT 62.325 11.850 62.535 16.850 ;
      RECT 62.835 11.850 63.045 16.850 ;
      RECT 63.345 11.850 63.555 16.850 ;
      RECT 63.855 11.850 64.065 16.850 ;
      RECT 64.365 11.850 64.575 16.850 ;
      RECT 64.875 11.850 65.085 16.850 ;
      RECT 65.385 11.850 65.595 16.850 ;
      RECT 65.895 11.850 66.105 16.850 ;
      RECT 66.405 11.850 66.615 16.850 ;
      RECT 66.915 11.850 67.125 16.850 ;
      RECT 67.425 11.850 67.635 16.850 ;
      RECT 67.935 11.850 68.145 16.850 ;
      RECT 68.445 11.850 68.655 16.850 ;
      RECT 68.955 11.850 69.165 16.850 ;
      RECT 69.465 11.850 69.675 16.850 ;
      RECT 69.975 11.850 70.185 16.850 ;
      RECT 70.485 11.850 70.695 16.850 ;
      RECT 70.995 11.850 71.205 16.850 ;
      RECT 71.505 11.850 71.715 16.850 ;
      RECT 72.015 11.850 72.225 16.850 ;
      RECT 72.525 11.850 72.735 16.850 ;
      RECT 73.035 11.850 73.245 16.850 ;
      RECT 73.545 11.850 73.755 16.850 ;
      RECT 74.055 11.850 74.265 16.850 ;
      RECT 74.565 11.850 74.775 16.850 ;
      RECT 75.075 11.850 75.285 16.850 ;
      RECT 50.455 11.850 50.665 16.850 ;
      RECT 50.965 11.850 51.175 16.850 ;
      RECT 51.475 11.850 51.685 16.850 ;
      RECT 62.600 1.350 64.200 6.790 ;
      RECT 71.325 1.570 71.535 6.570 ;
      RECT 71.835 1.570 72.045 6.570 ;
      RECT 72.345 1.570 72.555 6.570 ;
      RECT 72.855 1.570 73.065 6.570 ;
      RECT 73.365 1.570 73.575 6.570 ;
      RECT 73.875 1.570 74.085 6.570 ;
      RECT 74.385 1.570 74.595 6.570 ;
      RECT 74.895 1.570 75.105 6.570 ;
      RECT 57.205 1.570 57.415 6.570 ;
      RECT 57.715 1.570 57.925 6.570 ;
      RECT 54.680 1.050 61.710 1.350 ;
      RECT 54.680 1.350 55.180 8.210 ;
      RECT 55.180 6.790 61.710 7.090 ;
      RECT 55.675 1.570 55.885 6.570 ;
      RECT 58.225 1.570 58.435 6.570 ;
      RECT 58.735 1.570 58.945 6.570 ;
      RECT 59.245 1.570 59.455 6.570 ;
      RECT 59.755 1.570 59.965 6.570 ;
      RECT 60.265 1.570 60.475 6.570 ;
      RECT 60.775 1.570 60.985 6.570 ;
      RECT 61.285 1.570 61.495 6.570 ;
      RECT 61.795 1.570 62.005 6.570 ;
      RECT 64.695 1.570 64.905 6.570 ;
      RECT 65.205 1.570 65.415 6.570 ;
      RECT 65.715 1.570 65.925 6.570 ;
      RECT 66.225 1.570 66.435 6.570 ;
      RECT 66.735 1.570 66.945 6.570 ;
      RECT 67.245 1.570 67.455 6.570 ;
      RECT 67.755 1.570 67.965 6.570 ;
      RECT 68.265 1.570 68.475 6.570 ;
      RECT 68.775 1.570 68.985 6.570 ;
      RECT 56.185 1.570 56.395 6.570 ;
      RECT 69.285 1.570 69.495 6.570 ;
      RECT 69.795 1.570 70.005 6.570 ;
      RECT 70.305 1.570 70.515 6.570 ;
      RECT 56.695 1.570 56.905 6.570 ;
      RECT 70.815 1.570 71.025 6.570 ;
      RECT 90.900 1.350 92.500 7.290 ;
      RECT 78.465 1.570 78.675 6.570 ;
      RECT 78.975 1.570 79.185 6.570 ;
      RECT 79.485 1.570 79.695 6.570 ;
      RECT 79.995 1.570 80.205 6.570 ;
      RECT 80.505 1.570 80.715 6.570 ;
      RECT 81.015 1.570 81.225 6.570 ;
      RECT 81.525 1.570 81.735 6.570 ;
      RECT 82.035 1.570 82.245 6.570 ;
      RECT 82.545 1.570 82.755 6.570 ;
      RECT 83.055 1.570 83.265 6.570 ;
      RECT 83.565 1.570 83.775 6.570 ;
      RECT 84.075 1.570 84.285 6.570 ;
      RECT 84.585 1.570 84.795 6.570 ;
      RECT 85.095 1.570 85.305 6.570 ;
      RECT 85.605 1.570 85.815 6.570 ;
      RECT 86.115 1.570 86.325 6.570 ;
      RECT 86.625 1.570 86.835 6.570 ;
      RECT 87.135 1.570 87.345 6.570 ;
      RECT 87.645 1.570 87.855 6.570 ;
      RECT 88.155 1.570 88.365 6.570 ;
      RECT 88.665 1.570 88.875 6.570 ;
      RECT 89.175 1.570 89.385 6.570 ;
      RECT 89.685 1.570 89.895 6.570 ;
      RECT 90.195 1.570 90.405 6.570 ;
      RECT 75.915 1.570 76.125 6.570 ;
      RECT 76.425 1.570 76.635 6.570 ;
      RECT 76.935 1.570 77.145 6.570 ;
      RECT 77.445 1.570 77.655 6.570 ;
      RECT 77.955 1.570 78.165 6.570 ;
      RECT 24.060 1.350 24.460 17.070 ;
      RECT 24.460 5.790 39.150 6.090 ;
      RECT 24.060 1.050 39.150 1.350 ;
      RECT 0.030 1.350 0.530 17.070 ;
      RECT 25.975 11.850 26.185 16.850 ;
      RECT 26.485 11.850 26.695 16.850 ;
      RECT 26.995 11.850 27.205 16.850 ;
      RECT 27.505 11.850 27.715 16.850 ;
      RECT 28.015 11.850 28.225 16.850 ;
      RECT 28.525 11.850 28.735 16.850 ;
      RECT 29.035 11.850 29.245 16.850 ;
      RECT 29.545 11.850 29.755 16.850 ;
      RECT 30.055 11.850 30.265 16.850 ;
      RECT 30.565 11.850 30.775 16.850 ;
      RECT 31.075 11.850 31.285 16.850 ;
      RECT 31.585 11.850 31.795 16.850 ;
      RECT 32.095 11.850 32.305 16.850 ;
      RECT 32.605 11.850 32.815 16.850 ;
      RECT 33.115 11.850 33.325 16.850 ;
      RECT 33.625 11.850 33.835 16.850 ;
      RECT 34.135 11.850 34.345 16.850 ;
      RECT 34.645 11.850 34.855 16.850 ;
      RECT 35.155 11.850 35.365 16.850 ;
      RECT 35.665 11.850 35.875 16.850 ;
      RECT 36.175 11.850 36.385 16.850 ;
      RECT 36.685 11.850 36.895 16.850 ;
      RECT 37.195 11.850 37.405 16.850 ;
      RECT 37.705 11.850 37.915 16.850 ;
      RECT 38.215 11.850 38.425 16.850 ;
      RECT 38.725 11.850 38.935 16.850 ;
      RECT 39.235 11.850 39.445 16.850 ;
      RECT 39.745 11.850 39.955 16.850 ;
      RECT 40.255 11.850 40.465 16.850 ;
      RECT 40.765 11.850 40.975 16.850 ;
      RECT 41.275 11.850 41.485 16.850 ;
      RECT 41.785 11.850 41.995 16.850 ;
      RECT 42.295 11.850 42.505 16.850 ;
      RECT 42.805 11.850 43.015 16.850 ;
      RECT 43.315 11.850 43.525 16.850 ;
      RECT 43.825 11.850 44.035 16.850 ;
      RECT 44.335 11.850 44.545 16.850 ;
      RECT 44.845 11.850 45.055 16.850 ;
      RECT 45.355 11.850 45.565 16.850 ;
      RECT 45.865 11.850 46.075 16.850 ;
      RECT 46.375 11.850 46.585 16.850 ;
      RECT 46.885 11.850 47.095 16.850 ;
      RECT 47.395 11.850 47.605 16.850 ;
      RECT 47.905 11.850 48.115 16.850 ;
      RECT 48.415 11.850 48.625 16.850 ;
      RECT 48.925 11.850 49.135 16.850 ;
      RECT 49.435 11.850 49.645 16.850 ;
      RECT 49.945 11.850 50.155 16.850 ;
      RECT 25.465 11.850 25.675 16.850 ;
      RECT 0.030 17.070 7.060 17.370 ;
      RECT 0.530 12.330 7.060 12.630 ;
      RECT 1.025 12.850 1.235 16.850 ;
      RECT 1.535 12.850 1.745 16.850 ;
      RECT 2.045 12.850 2.255 16.850 ;
      RECT 2.555 12.850 2.765 16.850 ;
      RECT 3.065 12.850 3.275 16.850 ;
      RECT 3.575 12.850 3.785 16.850 ;
      RECT 4.085 12.850 4.295 16.850 ;
      RECT 4.595 12.850 4.805 16.850 ;
      RECT 5.105 12.850 5.315 16.850 ;
      RECT 5.615 12.850 5.825 16.850 ;
      RECT 6.125 12.850 6.335 16.850 ;
      RECT 6.635 12.850 6.845 16.850 ;
      RECT 7.145 12.850 7.355 16.850 ;
      RECT 8.565 12.850 8.775 16.850 ;
      RECT 9.075 12.850 9.285 16.850 ;
      RECT 9.585 12.850 9.795 16.850 ;
      RECT 10.095 12.850 10.305 16.850 ;
      RECT 10.605 12.850 10.815 16.850 ;
      RECT 11.115 12.850 11.325 16.850 ;
      RECT 11.625 12.850 11.835 16.850 ;
      RECT 12.135 12.850 12.345 16.850 ;
      RECT 12.645 12.850 12.855 16.850 ;
      RECT 13.155 12.850 13.365 16.850 ;
      RECT 13.665 12.850 13.875 16.850 ;
      RECT 14.175 12.850 14.385 16.850 ;
      RECT 14.685 12.850 14.895 16.850 ;
      RECT 17.185 11.850 17.395 16.850 ;
      RECT 17.695 11.850 17.905 16.850 ;
      RECT 18.205 11.850 18.415 16.850 ;
      RECT 18.715 11.850 18.925 16.850 ;
      RECT 19.225 11.850 19.435 16.850 ;
      RECT 19.735 11.850 19.945 16.850 ;
      RECT 20.245 11.850 20.455 16.850 ;
      RECT 20.755 11.850 20.965 16.850 ;
      RECT 16.690 11.330 23.220 11.630 ;
      RECT 8.860 17.070 15.390 17.370 ;
      RECT 15.390 12.630 15.790 17.370 ;
      RECT 8.860 12.330 15.790 12.630 ;
      RECT 16.290 12.330 16.690 17.370 ;
      RECT 16.690 17.070 23.220 17.370 ;
      RECT 21.265 11.850 21.475 16.850 ;
      RECT 21.775 11.850 21.985 16.850 ;
      RECT 22.285 11.850 22.495 16.850 ;
      RECT 22.795 11.850 23.005 16.850 ;
      RECT 23.305 11.850 23.515 16.850 ;
      RECT 24.955 11.850 25.165 16.850 ;
      RECT 0.030 1.050 2.980 1.350 ;
      RECT 0.530 5.790 2.980 6.090 ;
      RECT 2.045 1.570 2.255 5.570 ;
      RECT 2.555 1.570 2.765 5.570 ;
      RECT 3.065 1.570 3.275 5.570 ;
      RECT 12.645 1.570 12.855 5.570 ;
      RECT 13.155 1.570 13.365 5.570 ;
      RECT 13.665 1.570 13.875 5.570 ;
      RECT 14.175 1.570 14.385 5.570 ;
      RECT 14.685 1.570 14.895 5.570 ;
      RECT 17.185 1.570 17.395 5.570 ;
      RECT 17.695 1.570 17.905 5.570 ;
      RECT 18.205 1.570 18.415 5.570 ;
      RECT 18.715 1.570 18.925 5.570 ;
      RECT 19.225 1.570 19.435 5.570 ;
      RECT 19.735 1.570 19.945 5.570 ;
      RECT 20.245 1.570 20.455 5.570 ;
      RECT 24.955 1.570 25.165 5.570 ;
      RECT 12.940 5.790 15.790 6.090 ;
      RECT 15.390 1.350 15.790 5.790 ;
      RECT 12.940 1.050 15.790 1.350 ;
      RECT 16.290 1.050 20.160 1.350 ;
      RECT 16.290 1.350 16.690 5.790 ;
      RECT 16.290 5.790 20.160 6.090 ;
      RECT 1.025 1.570 1.235 5.570 ;
      RECT 1.535 1.570 1.745 5.570 ;
      RECT 30.565 1.570 30.775 5.570 ;
      RECT 31.075 1.570 31.285 5.570 ;
      RECT 31.585 1.570 31.795 5.570 ;
      RECT 32.095 1.570 32.305 5.570 ;
      RECT 32.605 1.570 32.815 5.570 ;
      RECT 33.115 1.570 33.325 5.570 ;
      RECT 33.625 1.570 33.835 5.570 ;
      RECT 34.135 1.570 34.345 5.570 ;
      RECT 34.645 1.570 34.855 5.570 ;
      RECT 35.155 1.570 35.365 5.570 ;
      RECT 35.665 1.570 35.875 5.570 ;
      RECT 36.175 1.570 36.385 5.570 ;
      RECT 25.465 1.570 25.675 5.570 ;
      RECT 36.685 1.570 36.895 5.570 ;
      RECT 37.195 1.570 37.405 5.570 ;
      RECT 37.705 1.570 37.915 5.570 ;
      RECT 38.215 1.570 38.425 5.570 ;
      RECT 38.725 1.570 38.935 5.570 ;
      RECT 39.235 1.570 39.445 5.570 ;
      RECT 25.975 1.570 26.185 5.570 ;
      RECT 26.485 1.570 26.695 5.570 ;
      RECT 26.995 1.570 27.205 5.570 ;
      RECT 27.505 1.570 27.715 5.570 ;
      RECT 28.015 1.570 28.225 5.570 ;
      RECT 28.525 1.570 28.735 5.570 ;
      RECT 29.035 1.570 29.245 5.570 ;
      RECT 29.545 1.570 29.755 5.570 ;
      RECT 30.055 1.570 30.265 5.570 ;
    LAYER Metal2 ;
      RECT 25.430 5.810 53.250 6.810 ;
      RECT 25.430 6.810 61.760 7.410 ;
      RECT 25.430 7.410 52.970 11.610 ;
      RECT 24.920 17.090 53.480 18.590 ;
      RECT 64.660 0.630 90.160 1.330 ;
      RECT 65.170 6.810 99.790 8.010 ;
      RECT 62.600 5.440 64.200 10.410 ;
      RECT 52.970 7.410 53.250 16.850 ;
      RECT 58.210 10.810 77.590 11.610 ;
      RECT 57.700 17.090 78.100 17.670 ;
      RECT 57.700 17.670 78.380 18.590 ;
      RECT 75.550 11.610 75.830 16.850 ;
      RECT 80.820 12.610 81.100 16.850 ;
      RECT 81.840 12.610 82.120 16.850 ;
      RECT 82.350 12.610 82.630 16.850 ;
      RECT 83.370 12.610 83.650 16.850 ;
      RECT 83.880 12.610 84.160 16.850 ;
      RECT 84.900 12.610 85.180 16.850 ;
      RECT 85.410 12.610 85.690 16.850 ;
      RECT 86.430 12.610 86.710 16.850 ;
      RECT 86.940 12.610 87.220 16.850 ;
      RECT 87.960 12.610 88.240 16.850 ;
      RECT 88.470 12.610 88.750 16.850 ;
      RECT 89.490 12.610 89.770 16.850 ;
      RECT 90.000 12.610 90.280 16.850 ;
      RECT 91.020 12.610 91.300 16.850 ;
      RECT 91.530 12.610 91.810 16.850 ;
      RECT 92.550 12.610 92.830 16.850 ;
      RECT 93.060 12.610 93.340 16.850 ;
      RECT 94.080 12.610 94.360 16.850 ;
      RECT 94.590 12.610 94.870 16.850 ;
      RECT 95.610 12.610 95.890 16.850 ;
      RECT 97.310 12.610 97.590 16.850 ;
      RECT 98.330 12.610 98.610 16.850 ;
      RECT 99.350 12.610 99.630 16.850 ;
      RECT 78.840 12.010 99.790 12.610 ;
      RECT 79.560 16.370 80.360 17.370 ;
      RECT 97.820 12.850 98.100 17.090 ;
      RECT 97.820 17.090 99.120 17.690 ;
      RECT 98.840 12.850 99.120 17.090 ;
      RECT 75.040 11.850 75.320 17.090 ;
      RECT 76.060 11.850 76.340 17.090 ;
      RECT 77.080 11.850 77.360 17.090 ;
      RECT 81.330 12.850 81.610 17.090 ;
      RECT 82.860 12.850 83.140 17.090 ;
      RECT 84.390 12.850 84.670 17.090 ;
      RECT 85.920 12.850 86.200 17.090 ;
      RECT 87.450 12.850 87.730 17.090 ;
      RECT 88.980 12.850 89.260 17.090 ;
      RECT 90.510 12.850 90.790 17.090 ;
      RECT 92.040 12.850 92.320 17.090 ;
      RECT 93.570 12.850 93.850 17.090 ;
      RECT 76.570 11.610 76.850 16.850 ;
      RECT 78.100 11.850 78.380 17.670 ;
      RECT 78.380 17.670 96.850 17.690 ;
      RECT 78.380 17.690 81.830 18.270 ;
      RECT 81.330 17.090 96.850 17.670 ;
      RECT 95.100 12.850 95.380 17.090 ;
      RECT 77.590 10.810 77.870 16.850 ;
      RECT 66.370 11.610 66.650 16.850 ;
      RECT 50.420 11.850 50.700 17.090 ;
      RECT 51.440 11.850 51.720 17.090 ;
      RECT 52.460 11.850 52.740 17.090 ;
      RECT 53.480 11.850 53.760 17.590 ;
      RECT 53.480 17.590 55.180 18.590 ;
      RECT 57.700 11.850 57.980 17.090 ;
      RECT 58.720 11.850 59.000 17.090 ;
      RECT 59.740 11.850 60.020 17.090 ;
      RECT 60.760 11.850 61.040 17.090 ;
      RECT 61.780 11.850 62.060 17.090 ;
      RECT 62.800 11.850 63.080 17.090 ;
      RECT 63.820 11.850 64.100 17.090 ;
      RECT 64.840 11.850 65.120 17.090 ;
      RECT 65.860 11.850 66.140 17.090 ;
      RECT 66.880 11.850 67.160 17.090 ;
      RECT 67.900 11.850 68.180 17.090 ;
      RECT 68.920 11.850 69.200 17.090 ;
      RECT 69.940 11.850 70.220 17.090 ;
      RECT 70.960 11.850 71.240 17.090 ;
      RECT 71.980 11.850 72.260 17.090 ;
      RECT 73.000 11.850 73.280 17.090 ;
      RECT 74.020 11.850 74.300 17.090 ;
      RECT 67.390 11.610 67.670 16.850 ;
      RECT 68.410 11.610 68.690 16.850 ;
      RECT 69.430 11.610 69.710 16.850 ;
      RECT 70.450 11.610 70.730 16.850 ;
      RECT 71.470 11.610 71.750 16.850 ;
      RECT 72.490 11.610 72.770 16.850 ;
      RECT 73.510 11.610 73.790 16.850 ;
      RECT 74.530 11.610 74.810 16.850 ;
      RECT 50.930 11.610 51.210 16.850 ;
      RECT 51.950 11.610 52.230 16.850 ;
      RECT 49.910 11.610 50.190 16.850 ;
      RECT 58.210 11.610 58.490 16.850 ;
      RECT 59.230 11.610 59.510 16.850 ;
      RECT 60.250 11.610 60.530 16.850 ;
      RECT 61.270 11.610 61.550 16.850 ;
      RECT 62.290 11.610 62.570 16.850 ;
      RECT 63.310 11.610 63.590 16.850 ;
      RECT 64.330 11.610 64.610 16.850 ;
      RECT 65.350 11.610 65.630 16.850 ;
      RECT 58.190 1.330 58.470 6.570 ;
      RECT 54.680 7.710 55.180 8.210 ;
      RECT 59.210 1.330 59.490 6.570 ;
      RECT 55.640 1.570 55.920 6.810 ;
      RECT 56.660 1.570 56.940 6.810 ;
      RECT 57.680 1.570 57.960 6.810 ;
      RECT 58.700 1.570 58.980 6.810 ;
      RECT 59.720 1.570 60.000 6.810 ;
      RECT 60.740 1.570 61.020 6.810 ;
      RECT 60.230 1.330 60.510 6.570 ;
      RECT 61.250 1.330 61.530 6.570 ;
      RECT 64.660 1.330 64.940 6.570 ;
      RECT 62.600 1.330 64.200 5.140 ;
      RECT 61.760 1.570 62.040 7.410 ;
      RECT 65.680 1.330 65.960 6.570 ;
      RECT 56.150 0.730 64.200 1.330 ;
      RECT 66.700 1.330 66.980 6.570 ;
      RECT 67.720 1.330 68.000 6.570 ;
      RECT 68.740 1.330 69.020 6.570 ;
      RECT 69.760 1.330 70.040 6.570 ;
      RECT 70.780 1.330 71.060 6.570 ;
      RECT 71.800 1.330 72.080 6.570 ;
      RECT 72.820 1.330 73.100 6.570 ;
      RECT 73.840 1.330 74.120 6.570 ;
      RECT 57.170 1.330 57.450 6.570 ;
      RECT 65.170 1.570 65.450 6.810 ;
      RECT 66.190 1.570 66.470 6.810 ;
      RECT 67.210 1.570 67.490 6.810 ;
      RECT 68.230 1.570 68.510 6.810 ;
      RECT 69.250 1.570 69.530 6.810 ;
      RECT 70.270 1.570 70.550 6.810 ;
      RECT 71.290 1.570 71.570 6.810 ;
      RECT 72.310 1.570 72.590 6.810 ;
      RECT 56.150 1.330 56.430 6.570 ;
      RECT 73.330 1.570 73.610 6.810 ;
      RECT 74.350 1.570 74.630 6.810 ;
      RECT 80.980 1.330 81.260 6.570 ;
      RECT 82.000 1.330 82.280 6.570 ;
      RECT 83.020 1.330 83.300 6.570 ;
      RECT 84.040 1.330 84.320 6.570 ;
      RECT 85.060 1.330 85.340 6.570 ;
      RECT 75.370 1.570 75.650 6.810 ;
      RECT 76.390 1.570 76.670 6.810 ;
      RECT 77.410 1.570 77.690 6.810 ;
      RECT 78.430 1.570 78.710 6.810 ;
      RECT 79.450 1.570 79.730 6.810 ;
      RECT 80.470 1.570 80.750 6.810 ;
      RECT 81.490 1.570 81.770 6.810 ;
      RECT 82.510 1.570 82.790 6.810 ;
      RECT 83.530 1.570 83.810 6.810 ;
      RECT 84.550 1.570 84.830 6.810 ;
      RECT 85.570 1.570 85.850 6.810 ;
      RECT 86.590 1.570 86.870 6.810 ;
      RECT 87.610 1.570 87.890 6.810 ;
      RECT 88.630 1.570 88.910 6.810 ;
      RECT 86.080 1.330 86.360 6.570 ;
      RECT 89.650 1.570 89.930 6.810 ;
      RECT 87.100 1.330 87.380 6.570 ;
      RECT 88.120 1.330 88.400 6.570 ;
      RECT 90.900 0.850 92.500 6.510 ;
      RECT 89.140 1.330 89.420 6.570 ;
      RECT 90.160 0.630 90.440 6.570 ;
      RECT 74.860 1.330 75.140 6.570 ;
      RECT 75.880 1.330 76.160 6.570 ;
      RECT 76.900 1.330 77.180 6.570 ;
      RECT 77.920 1.330 78.200 6.570 ;
      RECT 78.940 1.330 79.220 6.570 ;
      RECT 79.960 1.330 80.240 6.570 ;
      RECT 24.920 1.330 25.200 5.570 ;
      RECT 24.920 0.030 39.200 1.330 ;
      RECT 22.760 6.410 23.040 16.850 ;
      RECT 17.660 5.810 22.760 11.610 ;
      RECT 24.920 11.850 25.200 17.090 ;
      RECT 25.940 11.850 26.220 17.090 ;
      RECT 26.960 11.850 27.240 17.090 ;
      RECT 27.980 11.850 28.260 17.090 ;
      RECT 29.000 11.850 29.280 17.090 ;
      RECT 30.020 11.850 30.300 17.090 ;
      RECT 31.040 11.850 31.320 17.090 ;
      RECT 32.060 11.850 32.340 17.090 ;
      RECT 33.080 11.850 33.360 17.090 ;
      RECT 34.100 11.850 34.380 17.090 ;
      RECT 35.120 11.850 35.400 17.090 ;
      RECT 36.140 11.850 36.420 17.090 ;
      RECT 37.160 11.850 37.440 17.090 ;
      RECT 38.180 11.850 38.460 17.090 ;
      RECT 39.200 11.850 39.480 17.090 ;
      RECT 40.220 11.850 40.500 17.090 ;
      RECT 41.240 11.850 41.520 17.090 ;
      RECT 42.260 11.850 42.540 17.090 ;
      RECT 43.280 11.850 43.560 17.090 ;
      RECT 44.300 11.850 44.580 17.090 ;
      RECT 45.320 11.850 45.600 17.090 ;
      RECT 46.340 11.850 46.620 17.090 ;
      RECT 47.360 11.850 47.640 17.090 ;
      RECT 48.380 11.850 48.660 17.090 ;
      RECT 49.400 11.850 49.680 17.090 ;
      RECT 25.430 11.610 25.710 16.850 ;
      RECT 26.450 11.610 26.730 16.850 ;
      RECT 27.470 11.610 27.750 16.850 ;
      RECT 28.490 11.610 28.770 16.850 ;
      RECT 29.510 11.610 29.790 16.850 ;
      RECT 30.530 11.610 30.810 16.850 ;
      RECT 31.550 11.610 31.830 16.850 ;
      RECT 32.570 11.610 32.850 16.850 ;
      RECT 33.590 11.610 33.870 16.850 ;
      RECT 34.610 11.610 34.890 16.850 ;
      RECT 35.630 11.610 35.910 16.850 ;
      RECT 36.650 11.610 36.930 16.850 ;
      RECT 37.670 11.610 37.950 16.850 ;
      RECT 38.690 11.610 38.970 16.850 ;
      RECT 39.710 11.610 39.990 16.850 ;
      RECT 40.730 11.610 41.010 16.850 ;
      RECT 41.750 11.610 42.030 16.850 ;
      RECT 42.770 11.610 43.050 16.850 ;
      RECT 43.790 11.610 44.070 16.850 ;
      RECT 44.810 11.610 45.090 16.850 ;
      RECT 45.830 11.610 46.110 16.850 ;
      RECT 46.850 11.610 47.130 16.850 ;
      RECT 47.870 11.610 48.150 16.850 ;
      RECT 48.890 11.610 49.170 16.850 ;
      RECT 11.080 12.610 11.360 16.850 ;
      RECT 12.100 12.610 12.380 16.850 ;
      RECT 13.120 12.610 13.400 16.850 ;
      RECT 14.140 12.010 14.420 16.850 ;
      RECT 0.990 12.010 14.140 12.610 ;
      RECT 17.660 11.610 17.940 16.850 ;
      RECT 18.680 11.610 18.960 16.850 ;
      RECT 19.700 11.610 19.980 16.850 ;
      RECT 20.720 11.610 21.000 16.850 ;
      RECT 21.740 11.610 22.020 16.850 ;
      RECT 0.990 12.610 1.270 16.850 ;
      RECT 2.010 12.610 2.290 16.850 ;
      RECT 1.500 12.850 1.780 17.090 ;
      RECT 2.520 12.850 2.800 17.090 ;
      RECT 3.540 12.850 3.820 17.090 ;
      RECT 4.560 12.850 4.840 17.090 ;
      RECT 5.580 12.850 5.860 17.090 ;
      RECT 1.500 17.090 6.600 17.690 ;
      RECT 6.600 12.850 6.880 17.690 ;
      RECT 8.530 12.850 8.810 17.090 ;
      RECT 9.550 12.850 9.830 17.090 ;
      RECT 10.570 12.850 10.850 17.090 ;
      RECT 11.590 12.850 11.870 17.090 ;
      RECT 12.610 12.850 12.890 17.090 ;
      RECT 13.630 12.850 13.910 17.090 ;
      RECT 8.530 17.090 14.650 18.590 ;
      RECT 14.650 12.850 14.930 18.590 ;
      RECT 17.150 11.850 17.430 17.090 ;
      RECT 18.170 11.850 18.450 17.090 ;
      RECT 19.190 11.850 19.470 17.090 ;
      RECT 20.210 11.850 20.490 17.090 ;
      RECT 21.230 11.850 21.510 17.090 ;
      RECT 22.250 11.850 22.530 17.090 ;
      RECT 17.150 17.090 23.270 18.590 ;
      RECT 23.270 11.850 23.550 18.590 ;
      RECT 3.030 12.610 3.310 16.850 ;
      RECT 4.050 12.610 4.330 16.850 ;
      RECT 5.070 12.610 5.350 16.850 ;
      RECT 6.090 12.610 6.370 16.850 ;
      RECT 7.110 12.610 7.390 16.850 ;
      RECT 9.040 12.610 9.320 16.850 ;
      RECT 10.060 12.610 10.340 16.850 ;
      RECT 0.030 8.410 0.530 9.210 ;
      RECT 1.500 1.570 1.780 5.810 ;
      RECT 13.630 1.330 13.910 5.570 ;
      RECT 14.650 0.030 14.930 5.570 ;
      RECT 17.660 1.570 17.940 5.810 ;
      RECT 18.680 1.570 18.960 5.810 ;
      RECT 12.610 0.030 14.650 1.330 ;
      RECT 17.150 1.330 17.430 5.570 ;
      RECT 18.170 1.330 18.450 5.570 ;
      RECT 19.190 1.330 19.470 5.570 ;
      RECT 20.210 0.030 20.490 5.570 ;
      RECT 19.700 1.570 19.980 5.810 ;
      RECT 22.760 5.810 24.460 6.410 ;
      RECT 17.150 0.030 20.210 1.330 ;
      RECT 0.990 0.030 3.030 1.330 ;
      RECT 2.520 1.570 2.800 5.810 ;
      RECT 13.120 1.570 13.400 5.810 ;
      RECT 1.500 5.810 14.140 6.410 ;
      RECT 14.140 1.570 14.420 6.410 ;
      RECT 0.990 1.330 1.270 5.570 ;
      RECT 2.010 1.330 2.290 5.570 ;
      RECT 3.030 0.030 3.310 5.570 ;
      RECT 12.610 1.330 12.890 5.570 ;
      RECT 29.000 1.330 29.280 5.570 ;
      RECT 30.020 1.330 30.300 5.570 ;
      RECT 31.040 1.330 31.320 5.570 ;
      RECT 32.060 1.330 32.340 5.570 ;
      RECT 25.430 1.570 25.710 5.810 ;
      RECT 26.450 1.570 26.730 5.810 ;
      RECT 27.470 1.570 27.750 5.810 ;
      RECT 33.080 1.330 33.360 5.570 ;
      RECT 34.100 1.330 34.380 5.570 ;
      RECT 35.120 1.330 35.400 5.570 ;
      RECT 36.140 1.330 36.420 5.570 ;
      RECT 37.160 1.330 37.440 5.570 ;
      RECT 38.180 1.330 38.460 5.570 ;
      RECT 39.200 0.030 39.480 5.570 ;
      RECT 28.490 1.570 28.770 5.810 ;
      RECT 29.510 1.570 29.790 5.810 ;
      RECT 30.530 1.570 30.810 5.810 ;
      RECT 31.550 1.570 31.830 5.810 ;
      RECT 32.570 1.570 32.850 5.810 ;
      RECT 33.590 1.570 33.870 5.810 ;
      RECT 34.610 1.570 34.890 5.810 ;
      RECT 35.630 1.570 35.910 5.810 ;
      RECT 36.650 1.570 36.930 5.810 ;
      RECT 37.670 1.570 37.950 5.810 ;
      RECT 38.690 1.570 38.970 5.810 ;
      RECT 25.940 1.330 26.220 5.570 ;
      RECT 26.960 1.330 27.240 5.570 ;
      RECT 27.980 1.330 28.260 5.570 ;
    LAYER Metal3 ;
      RECT 0.030 8.410 0.530 9.210 ;
      RECT 90.900 0.850 92.500 10.410 ;
      RECT 58.210 8.410 77.870 11.610 ;
      RECT 54.680 7.710 55.180 18.590 ;
      RECT 79.560 16.370 80.360 20.030 ;
      RECT 97.820 17.090 99.120 20.030 ;
      RECT 3.390 5.810 4.990 22.030 ;
      RECT 64.040 17.090 72.040 24.930 ;
      RECT 74.830 19.230 77.230 24.930 ;
      RECT 24.910 5.810 38.840 29.070 ;
      RECT 39.840 5.810 53.770 29.070 ;
    LAYER Metal4 ;
      RECT 0.030 8.410 26.510 9.210 ;
      RECT 58.210 8.410 92.500 10.410 ;
      RECT 74.830 19.230 99.120 20.030 ;
      RECT 64.040 22.530 72.040 24.930 ;
      RECT 74.830 22.530 77.230 24.930 ;
      RECT 24.910 26.270 38.840 29.070 ;
      RECT 39.840 26.270 53.770 29.070 ;
      RECT 92.980 20.430 94.580 29.070 ;
      RECT 3.390 20.430 92.980 22.030 ;
    LAYER Metal5 ;
      RECT 64.040 22.530 72.040 24.930 ;
      RECT 74.830 22.530 77.230 24.930 ;
      RECT 73.680 26.070 94.880 47.270 ;
      RECT 16.290 26.070 43.490 38.170 ;
      RECT 16.290 54.270 43.490 66.370 ;
      RECT 28.390 53.270 31.390 54.270 ;
      RECT 16.290 41.170 43.490 53.270 ;
      RECT 16.290 69.370 43.490 81.470 ;
      RECT 16.290 38.170 44.490 41.170 ;
      RECT 16.290 66.370 44.490 69.370 ;
      RECT 44.490 54.270 71.690 81.470 ;
      RECT 56.590 53.270 59.590 54.270 ;
      RECT 44.490 26.070 71.690 53.270 ;
    LAYER TopMetal1 ;
      RECT 74.830 22.530 77.230 46.120 ;
      RECT 77.230 27.220 93.730 46.120 ;
      RECT 17.290 27.070 42.490 38.170 ;
      RECT 17.290 55.270 42.490 66.370 ;
      RECT 28.390 52.270 31.390 55.270 ;
      RECT 17.290 41.170 42.490 52.270 ;
      RECT 17.290 69.370 42.490 80.470 ;
      RECT 17.290 66.370 45.490 69.370 ;
      RECT 45.490 55.270 70.690 80.470 ;
      RECT 56.590 52.270 59.590 55.270 ;
      RECT 17.290 38.170 45.490 41.170 ;
      RECT 45.490 27.070 64.040 52.270 ;
      RECT 64.040 22.530 72.040 24.930 ;
      RECT 64.040 24.930 70.690 52.270 ;
  END
END bootsw

END LIBRARY
