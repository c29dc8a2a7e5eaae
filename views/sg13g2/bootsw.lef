VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bootsw
  CLASS BLOCK ;
  FOREIGN bootsw 0 0 ;
  ORIGIN 0 0 ;
  SIZE 79.460 BY 81.470 ;
  SYMMETRY X Y ;
  PIN RF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 78.430 6.810 79.430 8.010 ;
    END
  END RF
  PIN BB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 48.400 0.030 74.180 0.630 ;
    END
  END BB
  PIN VBBS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 78.430 12.010 79.430 12.610 ;
    END
  END VBBS
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 6.090 0.430 11.330 ;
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
      RECT 38.420 1.050 45.450 1.350 ;
      RECT 38.920 6.790 45.450 7.090 ;
      RECT 1.030 0.030 78.830 0.630 ;
      RECT 78.830 0.030 79.430 12.110 ;
      RECT 46.340 6.790 74.640 7.290 ;
      RECT 46.340 0.850 76.240 1.350 ;
      RECT 41.770 17.070 62.580 17.370 ;
      RECT 41.770 11.330 63.080 11.630 ;
      RECT 41.360 17.590 62.200 18.590 ;
      RECT 63.300 11.510 78.830 12.110 ;
      RECT 62.580 11.630 63.080 17.370 ;
      RECT 60.855 11.850 61.065 16.850 ;
      RECT 61.365 11.850 61.575 16.850 ;
      RECT 61.875 11.850 62.085 16.850 ;
      RECT 64.595 12.850 64.805 16.850 ;
      RECT 65.105 12.850 65.315 16.850 ;
      RECT 65.615 12.850 65.825 16.850 ;
      RECT 66.125 12.850 66.335 16.850 ;
      RECT 66.635 12.850 66.845 16.850 ;
      RECT 67.145 12.850 67.355 16.850 ;
      RECT 67.655 12.850 67.865 16.850 ;
      RECT 68.165 12.850 68.375 16.850 ;
      RECT 68.675 12.850 68.885 16.850 ;
      RECT 69.185 12.850 69.395 16.850 ;
      RECT 69.695 12.850 69.905 16.850 ;
      RECT 70.205 12.850 70.415 16.850 ;
      RECT 70.715 12.850 70.925 16.850 ;
      RECT 71.225 12.850 71.435 16.850 ;
      RECT 71.735 12.850 71.945 16.850 ;
      RECT 72.245 12.850 72.455 16.850 ;
      RECT 72.755 12.850 72.965 16.850 ;
      RECT 73.265 12.850 73.475 16.850 ;
      RECT 73.775 12.850 73.985 16.850 ;
      RECT 74.285 12.850 74.495 16.850 ;
      RECT 75.985 12.850 76.195 16.850 ;
      RECT 76.495 12.850 76.705 16.850 ;
      RECT 77.005 12.850 77.215 16.850 ;
      RECT 77.515 12.850 77.725 16.850 ;
      RECT 78.025 12.850 78.235 16.850 ;
      RECT 59.835 11.850 60.045 16.850 ;
      RECT 63.300 12.330 74.200 12.630 ;
      RECT 63.300 12.630 64.100 17.070 ;
      RECT 63.300 17.070 74.200 17.370 ;
      RECT 75.490 17.070 77.940 17.370 ;
      RECT 75.090 12.330 77.940 12.630 ;
      RECT 75.090 12.630 75.490 17.690 ;
      RECT 60.345 11.850 60.555 16.850 ;
      RECT 58.815 11.850 59.025 16.850 ;
      RECT 59.325 11.850 59.535 16.850 ;
      RECT 41.475 11.850 41.685 16.850 ;
      RECT 41.985 11.850 42.195 16.850 ;
      RECT 42.495 11.850 42.705 16.850 ;
      RECT 43.005 11.850 43.215 16.850 ;
      RECT 43.515 11.850 43.725 16.850 ;
      RECT 44.025 11.850 44.235 16.850 ;
      RECT 44.535 11.850 44.745 16.850 ;
      RECT 45.045 11.850 45.255 16.850 ;
      RECT 45.555 11.850 45.765 16.850 ;
      RECT 46.065 11.850 46.275 16.850 ;
      RECT 46.575 11.850 46.785 16.850 ;
      RECT 47.085 11.850 47.295 16.850 ;
      RECT 47.595 11.850 47.805 16.850 ;
      RECT 48.105 11.850 48.315 16.850 ;
      RECT 48.615 11.850 48.825 16.850 ;
      RECT 49.125 11.850 49.335 16.850 ;
      RECT 49.635 11.850 49.845 16.850 ;
      RECT 50.145 11.850 50.355 16.850 ;
      RECT 50.655 11.850 50.865 16.850 ;
      RECT 51.165 11.850 51.375 16.850 ;
      RECT 51.675 11.850 51.885 16.850 ;
      RECT 52.185 11.850 52.395 16.850 ;
      RECT 52.695 11.850 52.905 16.850 ;
      RECT 53.205 11.850 53.415 16.850 ;
      RECT 53.715 11.850 53.925 16.850 ;
      RECT 54.225 11.850 54.435 16.850 ;
      RECT 54.735 11.850 54.945 16.850 ;
      RECT 55.245 11.850 55.455 16.850 ;
      RECT 55.755 11.850 55.965 16.850 ;
      RECT 56.265 11.850 56.475 16.850 ;
      RECT 56.775 11.850 56.985 16.850 ;
      RECT 57.285 11.850 57.495 16.850 ;
      RECT 57.795 11.850 58.005 16.850 ;
      RECT 58.305 11.850 58.515 16.850 ;
      RECT 46.340 1.350 47.940 6.790 ;
      RECT 42.475 1.570 42.685 6.570 ;
      RECT 42.985 1.570 43.195 6.570 ;
      RECT 43.495 1.570 43.705 6.570 ;
      RECT 44.005 1.570 44.215 6.570 ;
      RECT 44.515 1.570 44.725 6.570 ;
      RECT 45.025 1.570 45.235 6.570 ;
      RECT 45.535 1.570 45.745 6.570 ;
      RECT 48.435 1.570 48.645 6.570 ;
      RECT 48.945 1.570 49.155 6.570 ;
      RECT 49.455 1.570 49.665 6.570 ;
      RECT 49.965 1.570 50.175 6.570 ;
      RECT 50.475 1.570 50.685 6.570 ;
      RECT 50.985 1.570 51.195 6.570 ;
      RECT 51.495 1.570 51.705 6.570 ;
      RECT 52.005 1.570 52.215 6.570 ;
      RECT 52.515 1.570 52.725 6.570 ;
      RECT 53.025 1.570 53.235 6.570 ;
      RECT 53.535 1.570 53.745 6.570 ;
      RECT 54.045 1.570 54.255 6.570 ;
      RECT 54.555 1.570 54.765 6.570 ;
      RECT 55.065 1.570 55.275 6.570 ;
      RECT 55.575 1.570 55.785 6.570 ;
      RECT 56.085 1.570 56.295 6.570 ;
      RECT 56.595 1.570 56.805 6.570 ;
      RECT 57.105 1.570 57.315 6.570 ;
      RECT 57.615 1.570 57.825 6.570 ;
      RECT 58.125 1.570 58.335 6.570 ;
      RECT 58.635 1.570 58.845 6.570 ;
      RECT 59.145 1.570 59.355 6.570 ;
      RECT 40.945 1.570 41.155 6.570 ;
      RECT 39.925 1.570 40.135 6.570 ;
      RECT 40.435 1.570 40.645 6.570 ;
      RECT 41.455 1.570 41.665 6.570 ;
      RECT 41.965 1.570 42.175 6.570 ;
      RECT 74.640 1.350 76.240 7.290 ;
      RECT 67.305 1.570 67.515 6.570 ;
      RECT 67.815 1.570 68.025 6.570 ;
      RECT 68.325 1.570 68.535 6.570 ;
      RECT 68.835 1.570 69.045 6.570 ;
      RECT 69.345 1.570 69.555 6.570 ;
      RECT 69.855 1.570 70.065 6.570 ;
      RECT 70.365 1.570 70.575 6.570 ;
      RECT 70.875 1.570 71.085 6.570 ;
      RECT 71.385 1.570 71.595 6.570 ;
      RECT 71.895 1.570 72.105 6.570 ;
      RECT 72.405 1.570 72.615 6.570 ;
      RECT 72.915 1.570 73.125 6.570 ;
      RECT 73.425 1.570 73.635 6.570 ;
      RECT 73.935 1.570 74.145 6.570 ;
      RECT 59.655 1.570 59.865 6.570 ;
      RECT 60.165 1.570 60.375 6.570 ;
      RECT 60.675 1.570 60.885 6.570 ;
      RECT 61.185 1.570 61.395 6.570 ;
      RECT 61.695 1.570 61.905 6.570 ;
      RECT 62.205 1.570 62.415 6.570 ;
      RECT 62.715 1.570 62.925 6.570 ;
      RECT 63.225 1.570 63.435 6.570 ;
      RECT 63.735 1.570 63.945 6.570 ;
      RECT 64.245 1.570 64.455 6.570 ;
      RECT 64.755 1.570 64.965 6.570 ;
      RECT 65.265 1.570 65.475 6.570 ;
      RECT 65.775 1.570 65.985 6.570 ;
      RECT 66.285 1.570 66.495 6.570 ;
      RECT 66.795 1.570 67.005 6.570 ;
      RECT 8.200 5.790 22.890 6.090 ;
      RECT 7.800 1.050 22.890 1.350 ;
      RECT 7.800 1.350 8.200 17.070 ;
      RECT 7.800 17.070 37.170 17.370 ;
      RECT 8.200 11.330 37.170 11.630 ;
      RECT 1.030 17.590 37.580 18.590 ;
      RECT 20.935 11.850 21.145 16.850 ;
      RECT 21.445 11.850 21.655 16.850 ;
      RECT 21.955 11.850 22.165 16.850 ;
      RECT 22.465 11.850 22.675 16.850 ;
      RECT 22.975 11.850 23.185 16.850 ;
      RECT 23.485 11.850 23.695 16.850 ;
      RECT 23.995 11.850 24.205 16.850 ;
      RECT 24.505 11.850 24.715 16.850 ;
      RECT 25.015 11.850 25.225 16.850 ;
      RECT 25.525 11.850 25.735 16.850 ;
      RECT 26.035 11.850 26.245 16.850 ;
      RECT 26.545 11.850 26.755 16.850 ;
      RECT 27.055 11.850 27.265 16.850 ;
      RECT 27.565 11.850 27.775 16.850 ;
      RECT 28.075 11.850 28.285 16.850 ;
      RECT 28.585 11.850 28.795 16.850 ;
      RECT 29.095 11.850 29.305 16.850 ;
      RECT 29.605 11.850 29.815 16.850 ;
      RECT 30.115 11.850 30.325 16.850 ;
      RECT 30.625 11.850 30.835 16.850 ;
      RECT 31.135 11.850 31.345 16.850 ;
      RECT 31.645 11.850 31.855 16.850 ;
      RECT 32.155 11.850 32.365 16.850 ;
      RECT 32.665 11.850 32.875 16.850 ;
      RECT 33.175 11.850 33.385 16.850 ;
      RECT 33.685 11.850 33.895 16.850 ;
      RECT 34.195 11.850 34.405 16.850 ;
      RECT 34.705 11.850 34.915 16.850 ;
      RECT 35.215 11.850 35.425 16.850 ;
      RECT 35.725 11.850 35.935 16.850 ;
      RECT 36.235 11.850 36.445 16.850 ;
      RECT 36.745 11.850 36.955 16.850 ;
      RECT 37.255 11.850 37.465 16.850 ;
      RECT 19.915 11.850 20.125 16.850 ;
      RECT 20.425 11.850 20.635 16.850 ;
      RECT 18.895 11.850 19.105 16.850 ;
      RECT 0.925 11.850 1.135 16.850 ;
      RECT 1.435 11.850 1.645 16.850 ;
      RECT 1.945 11.850 2.155 16.850 ;
      RECT 2.455 11.850 2.665 16.850 ;
      RECT 2.965 11.850 3.175 16.850 ;
      RECT 3.475 11.850 3.685 16.850 ;
      RECT 3.985 11.850 4.195 16.850 ;
      RECT 4.495 11.850 4.705 16.850 ;
      RECT 5.005 11.850 5.215 16.850 ;
      RECT 5.515 11.850 5.725 16.850 ;
      RECT 6.025 11.850 6.235 16.850 ;
      RECT 6.535 11.850 6.745 16.850 ;
      RECT 7.045 11.850 7.255 16.850 ;
      RECT 8.695 11.850 8.905 16.850 ;
      RECT 9.205 11.850 9.415 16.850 ;
      RECT 9.715 11.850 9.925 16.850 ;
      RECT 10.225 11.850 10.435 16.850 ;
      RECT 10.735 11.850 10.945 16.850 ;
      RECT 11.245 11.850 11.455 16.850 ;
      RECT 11.755 11.850 11.965 16.850 ;
      RECT 12.265 11.850 12.475 16.850 ;
      RECT 12.775 11.850 12.985 16.850 ;
      RECT 13.285 11.850 13.495 16.850 ;
      RECT 13.795 11.850 14.005 16.850 ;
      RECT 14.305 11.850 14.515 16.850 ;
      RECT 14.815 11.850 15.025 16.850 ;
      RECT 15.325 11.850 15.535 16.850 ;
      RECT 15.835 11.850 16.045 16.850 ;
      RECT 0.030 11.330 6.960 11.630 ;
      RECT 0.030 11.630 0.430 17.070 ;
      RECT 0.030 17.070 6.960 17.370 ;
      RECT 19.405 11.850 19.615 16.850 ;
      RECT 16.345 11.850 16.555 16.850 ;
      RECT 16.855 11.850 17.065 16.850 ;
      RECT 17.365 11.850 17.575 16.850 ;
      RECT 18.385 11.850 18.595 16.850 ;
      RECT 17.875 11.850 18.085 16.850 ;
      RECT 2.455 1.570 2.665 5.570 ;
      RECT 2.965 1.570 3.175 5.570 ;
      RECT 3.475 1.570 3.685 5.570 ;
      RECT 3.985 1.570 4.195 5.570 ;
      RECT 8.695 1.570 8.905 5.570 ;
      RECT 9.205 1.570 9.415 5.570 ;
      RECT 9.715 1.570 9.925 5.570 ;
      RECT 10.225 1.570 10.435 5.570 ;
      RECT 10.735 1.570 10.945 5.570 ;
      RECT 11.245 1.570 11.455 5.570 ;
      RECT 11.755 1.570 11.965 5.570 ;
      RECT 12.265 1.570 12.475 5.570 ;
      RECT 12.775 1.570 12.985 5.570 ;
      RECT 13.285 1.570 13.495 5.570 ;
      RECT 13.795 1.570 14.005 5.570 ;
      RECT 14.305 1.570 14.515 5.570 ;
      RECT 14.815 1.570 15.025 5.570 ;
      RECT 15.325 1.570 15.535 5.570 ;
      RECT 15.835 1.570 16.045 5.570 ;
      RECT 16.345 1.570 16.555 5.570 ;
      RECT 16.855 1.570 17.065 5.570 ;
      RECT 17.365 1.570 17.575 5.570 ;
      RECT 17.875 1.570 18.085 5.570 ;
      RECT 18.385 1.570 18.595 5.570 ;
      RECT 18.895 1.570 19.105 5.570 ;
      RECT 19.405 1.570 19.615 5.570 ;
      RECT 0.030 1.050 3.900 1.350 ;
      RECT 0.030 1.350 0.430 5.790 ;
      RECT 0.030 5.790 3.900 6.090 ;
      RECT 0.925 1.570 1.135 5.570 ;
      RECT 1.435 1.570 1.645 5.570 ;
      RECT 1.945 1.570 2.155 5.570 ;
      RECT 38.420 1.350 38.920 8.210 ;
      RECT 39.415 1.570 39.625 6.570 ;
      RECT 20.425 1.570 20.635 5.570 ;
      RECT 20.935 1.570 21.145 5.570 ;
      RECT 21.445 1.570 21.655 5.570 ;
      RECT 21.955 1.570 22.165 5.570 ;
      RECT 22.465 1.570 22.675 5.570 ;
      RECT 22.975 1.570 23.185 5.570 ;
      RECT 19.915 1.570 20.125 5.570 ;
    LAYER Metal2 ;
      RECT 9.170 6.810 45.500 7.410 ;
      RECT 48.400 0.630 73.900 1.330 ;
      RECT 48.910 6.810 78.430 8.010 ;
      RECT 46.340 5.440 47.940 10.410 ;
      RECT 41.950 10.810 61.330 11.610 ;
      RECT 58.780 11.850 59.060 17.090 ;
      RECT 41.440 17.090 61.840 17.670 ;
      RECT 41.440 17.670 65.070 18.270 ;
      RECT 41.440 18.270 62.120 18.590 ;
      RECT 65.580 12.610 65.860 16.850 ;
      RECT 66.600 12.610 66.880 16.850 ;
      RECT 67.620 12.610 67.900 16.850 ;
      RECT 68.640 12.610 68.920 16.850 ;
      RECT 69.660 12.610 69.940 16.850 ;
      RECT 70.680 12.610 70.960 16.850 ;
      RECT 71.700 12.610 71.980 16.850 ;
      RECT 72.720 12.610 73.000 16.850 ;
      RECT 73.740 12.610 74.020 16.850 ;
      RECT 75.950 12.610 76.230 16.850 ;
      RECT 76.970 12.610 77.250 16.850 ;
      RECT 77.990 12.610 78.270 16.850 ;
      RECT 62.580 12.010 78.430 12.610 ;
      RECT 63.300 16.370 64.100 17.370 ;
      RECT 76.460 12.850 76.740 17.090 ;
      RECT 76.460 17.090 77.760 17.690 ;
      RECT 77.480 12.850 77.760 17.090 ;
      RECT 60.310 11.610 60.590 16.850 ;
      RECT 59.800 11.850 60.080 17.090 ;
      RECT 60.820 11.850 61.100 17.090 ;
      RECT 65.070 12.850 65.350 17.090 ;
      RECT 66.090 12.850 66.370 17.090 ;
      RECT 67.110 12.850 67.390 17.090 ;
      RECT 68.130 12.850 68.410 17.090 ;
      RECT 69.150 12.850 69.430 17.090 ;
      RECT 70.170 12.850 70.450 17.090 ;
      RECT 71.190 12.850 71.470 17.090 ;
      RECT 72.210 12.850 72.490 17.090 ;
      RECT 73.230 12.850 73.510 17.090 ;
      RECT 61.330 10.810 61.610 16.850 ;
      RECT 61.840 11.850 62.120 17.670 ;
      RECT 65.570 17.090 75.490 17.690 ;
      RECT 59.290 11.610 59.570 16.850 ;
      RECT 64.560 12.610 64.840 16.850 ;
      RECT 65.070 17.090 65.570 18.270 ;
      RECT 74.250 12.850 74.530 17.090 ;
      RECT 43.480 11.850 43.760 17.090 ;
      RECT 44.500 11.850 44.780 17.090 ;
      RECT 45.520 11.850 45.800 17.090 ;
      RECT 46.540 11.850 46.820 17.090 ;
      RECT 47.560 11.850 47.840 17.090 ;
      RECT 48.580 11.850 48.860 17.090 ;
      RECT 49.600 11.850 49.880 17.090 ;
      RECT 50.620 11.850 50.900 17.090 ;
      RECT 51.640 11.850 51.920 17.090 ;
      RECT 52.660 11.850 52.940 17.090 ;
      RECT 53.680 11.850 53.960 17.090 ;
      RECT 54.700 11.850 54.980 17.090 ;
      RECT 55.720 11.850 56.000 17.090 ;
      RECT 56.740 11.850 57.020 17.090 ;
      RECT 57.760 11.850 58.040 17.090 ;
      RECT 47.050 11.610 47.330 16.850 ;
      RECT 48.070 11.610 48.350 16.850 ;
      RECT 49.090 11.610 49.370 16.850 ;
      RECT 50.110 11.610 50.390 16.850 ;
      RECT 51.130 11.610 51.410 16.850 ;
      RECT 52.150 11.610 52.430 16.850 ;
      RECT 53.170 11.610 53.450 16.850 ;
      RECT 54.190 11.610 54.470 16.850 ;
      RECT 55.210 11.610 55.490 16.850 ;
      RECT 56.230 11.610 56.510 16.850 ;
      RECT 57.250 11.610 57.530 16.850 ;
      RECT 58.270 11.610 58.550 16.850 ;
      RECT 41.950 11.610 42.230 16.850 ;
      RECT 42.970 11.610 43.250 16.850 ;
      RECT 43.990 11.610 44.270 16.850 ;
      RECT 45.010 11.610 45.290 16.850 ;
      RECT 46.030 11.610 46.310 16.850 ;
      RECT 41.440 11.850 41.720 17.090 ;
      RECT 42.460 11.850 42.740 17.090 ;
      RECT 48.400 1.330 48.680 6.570 ;
      RECT 49.420 1.330 49.700 6.570 ;
      RECT 50.440 1.330 50.720 6.570 ;
      RECT 51.460 1.330 51.740 6.570 ;
      RECT 52.480 1.330 52.760 6.570 ;
      RECT 53.500 1.330 53.780 6.570 ;
      RECT 54.520 1.330 54.800 6.570 ;
      RECT 55.540 1.330 55.820 6.570 ;
      RECT 56.560 1.330 56.840 6.570 ;
      RECT 57.580 1.330 57.860 6.570 ;
      RECT 58.600 1.330 58.880 6.570 ;
      RECT 46.340 1.330 47.940 5.140 ;
      RECT 48.910 1.570 49.190 6.810 ;
      RECT 49.930 1.570 50.210 6.810 ;
      RECT 50.950 1.570 51.230 6.810 ;
      RECT 51.970 1.570 52.250 6.810 ;
      RECT 52.990 1.570 53.270 6.810 ;
      RECT 54.010 1.570 54.290 6.810 ;
      RECT 55.030 1.570 55.310 6.810 ;
      RECT 56.050 1.570 56.330 6.810 ;
      RECT 57.070 1.570 57.350 6.810 ;
      RECT 58.090 1.570 58.370 6.810 ;
      RECT 39.890 0.730 47.940 1.330 ;
      RECT 39.890 1.330 40.170 6.570 ;
      RECT 40.400 1.570 40.680 6.810 ;
      RECT 41.420 1.570 41.700 6.810 ;
      RECT 42.440 1.570 42.720 6.810 ;
      RECT 43.460 1.570 43.740 6.810 ;
      RECT 44.480 1.570 44.760 6.810 ;
      RECT 45.500 1.570 45.780 7.410 ;
      RECT 40.910 1.330 41.190 6.570 ;
      RECT 41.930 1.330 42.210 6.570 ;
      RECT 42.950 1.330 43.230 6.570 ;
      RECT 43.970 1.330 44.250 6.570 ;
      RECT 44.990 1.330 45.270 6.570 ;
      RECT 65.230 1.570 65.510 6.810 ;
      RECT 66.250 1.570 66.530 6.810 ;
      RECT 67.270 1.570 67.550 6.810 ;
      RECT 68.290 1.570 68.570 6.810 ;
      RECT 69.310 1.570 69.590 6.810 ;
      RECT 70.330 1.570 70.610 6.810 ;
      RECT 71.350 1.570 71.630 6.810 ;
      RECT 72.370 1.570 72.650 6.810 ;
      RECT 70.840 1.330 71.120 6.570 ;
      RECT 73.390 1.570 73.670 6.810 ;
      RECT 71.860 1.330 72.140 6.570 ;
      RECT 72.880 1.330 73.160 6.570 ;
      RECT 73.900 0.630 74.180 6.570 ;
      RECT 59.620 1.330 59.900 6.570 ;
      RECT 60.640 1.330 60.920 6.570 ;
      RECT 61.660 1.330 61.940 6.570 ;
      RECT 74.640 0.850 76.240 6.510 ;
      RECT 62.680 1.330 62.960 6.570 ;
      RECT 63.700 1.330 63.980 6.570 ;
      RECT 64.720 1.330 65.000 6.570 ;
      RECT 65.740 1.330 66.020 6.570 ;
      RECT 66.760 1.330 67.040 6.570 ;
      RECT 67.780 1.330 68.060 6.570 ;
      RECT 68.800 1.330 69.080 6.570 ;
      RECT 69.820 1.330 70.100 6.570 ;
      RECT 59.110 1.570 59.390 6.810 ;
      RECT 60.130 1.570 60.410 6.810 ;
      RECT 61.150 1.570 61.430 6.810 ;
      RECT 62.170 1.570 62.450 6.810 ;
      RECT 63.190 1.570 63.470 6.810 ;
      RECT 64.210 1.570 64.490 6.810 ;
      RECT 36.710 7.410 36.990 16.850 ;
      RECT 9.170 7.410 36.710 11.610 ;
      RECT 8.660 0.030 22.940 1.330 ;
      RECT 6.500 6.410 6.780 16.850 ;
      RECT 1.400 5.810 6.500 11.610 ;
      RECT 8.660 17.090 37.220 18.590 ;
      RECT 9.170 5.810 36.990 6.810 ;
      RECT 22.940 11.850 23.220 17.090 ;
      RECT 23.960 11.850 24.240 17.090 ;
      RECT 24.980 11.850 25.260 17.090 ;
      RECT 26.000 11.850 26.280 17.090 ;
      RECT 27.020 11.850 27.300 17.090 ;
      RECT 28.040 11.850 28.320 17.090 ;
      RECT 29.060 11.850 29.340 17.090 ;
      RECT 30.080 11.850 30.360 17.090 ;
      RECT 31.100 11.850 31.380 17.090 ;
      RECT 32.120 11.850 32.400 17.090 ;
      RECT 33.140 11.850 33.420 17.090 ;
      RECT 34.160 11.850 34.440 17.090 ;
      RECT 35.180 11.850 35.460 17.090 ;
      RECT 36.200 11.850 36.480 17.090 ;
      RECT 20.900 11.850 21.180 17.090 ;
      RECT 37.220 11.850 37.500 17.590 ;
      RECT 37.220 17.590 38.920 18.590 ;
      RECT 21.920 11.850 22.200 17.090 ;
      RECT 20.390 11.610 20.670 16.850 ;
      RECT 21.410 11.610 21.690 16.850 ;
      RECT 22.430 11.610 22.710 16.850 ;
      RECT 23.450 11.610 23.730 16.850 ;
      RECT 24.470 11.610 24.750 16.850 ;
      RECT 25.490 11.610 25.770 16.850 ;
      RECT 26.510 11.610 26.790 16.850 ;
      RECT 27.530 11.610 27.810 16.850 ;
      RECT 28.550 11.610 28.830 16.850 ;
      RECT 29.570 11.610 29.850 16.850 ;
      RECT 30.590 11.610 30.870 16.850 ;
      RECT 31.610 11.610 31.890 16.850 ;
      RECT 32.630 11.610 32.910 16.850 ;
      RECT 33.650 11.610 33.930 16.850 ;
      RECT 34.670 11.610 34.950 16.850 ;
      RECT 35.690 11.610 35.970 16.850 ;
      RECT 0.890 17.090 7.010 18.590 ;
      RECT 7.010 11.850 7.290 18.590 ;
      RECT 8.660 11.850 8.940 17.090 ;
      RECT 9.680 11.850 9.960 17.090 ;
      RECT 10.700 11.850 10.980 17.090 ;
      RECT 11.720 11.850 12.000 17.090 ;
      RECT 12.740 11.850 13.020 17.090 ;
      RECT 13.760 11.850 14.040 17.090 ;
      RECT 14.780 11.850 15.060 17.090 ;
      RECT 9.170 11.610 9.450 16.850 ;
      RECT 10.190 11.610 10.470 16.850 ;
      RECT 11.210 11.610 11.490 16.850 ;
      RECT 12.230 11.610 12.510 16.850 ;
      RECT 13.250 11.610 13.530 16.850 ;
      RECT 14.270 11.610 14.550 16.850 ;
      RECT 15.290 11.610 15.570 16.850 ;
      RECT 16.310 11.610 16.590 16.850 ;
      RECT 17.330 11.610 17.610 16.850 ;
      RECT 18.350 11.610 18.630 16.850 ;
      RECT 19.370 11.610 19.650 16.850 ;
      RECT 15.800 11.850 16.080 17.090 ;
      RECT 16.820 11.850 17.100 17.090 ;
      RECT 17.840 11.850 18.120 17.090 ;
      RECT 18.860 11.850 19.140 17.090 ;
      RECT 19.880 11.850 20.160 17.090 ;
      RECT 3.440 11.610 3.720 16.850 ;
      RECT 4.460 11.610 4.740 16.850 ;
      RECT 5.480 11.610 5.760 16.850 ;
      RECT 1.400 11.610 1.680 16.850 ;
      RECT 2.420 11.610 2.700 16.850 ;
      RECT 0.890 11.850 1.170 17.090 ;
      RECT 1.910 11.850 2.190 17.090 ;
      RECT 2.930 11.850 3.210 17.090 ;
      RECT 3.950 11.850 4.230 17.090 ;
      RECT 4.970 11.850 5.250 17.090 ;
      RECT 5.990 11.850 6.270 17.090 ;
      RECT 1.910 1.330 2.190 5.570 ;
      RECT 2.930 1.330 3.210 5.570 ;
      RECT 3.950 0.030 4.230 5.570 ;
      RECT 0.890 0.030 3.950 1.330 ;
      RECT 16.820 1.330 17.100 5.570 ;
      RECT 9.170 1.570 9.450 5.810 ;
      RECT 10.190 1.570 10.470 5.810 ;
      RECT 11.210 1.570 11.490 5.810 ;
      RECT 12.230 1.570 12.510 5.810 ;
      RECT 13.250 1.570 13.530 5.810 ;
      RECT 14.270 1.570 14.550 5.810 ;
      RECT 15.290 1.570 15.570 5.810 ;
      RECT 16.310 1.570 16.590 5.810 ;
      RECT 17.330 1.570 17.610 5.810 ;
      RECT 18.350 1.570 18.630 5.810 ;
      RECT 19.370 1.570 19.650 5.810 ;
      RECT 17.840 1.330 18.120 5.570 ;
      RECT 18.860 1.330 19.140 5.570 ;
      RECT 19.880 1.330 20.160 5.570 ;
      RECT 9.680 1.330 9.960 5.570 ;
      RECT 1.400 1.570 1.680 5.810 ;
      RECT 2.420 1.570 2.700 5.810 ;
      RECT 10.700 1.330 10.980 5.570 ;
      RECT 11.720 1.330 12.000 5.570 ;
      RECT 12.740 1.330 13.020 5.570 ;
      RECT 13.760 1.330 14.040 5.570 ;
      RECT 14.780 1.330 15.060 5.570 ;
      RECT 3.440 1.570 3.720 5.810 ;
      RECT 6.500 5.810 8.200 6.410 ;
      RECT 15.800 1.330 16.080 5.570 ;
      RECT 0.890 1.330 1.170 5.570 ;
      RECT 8.660 1.330 8.940 5.570 ;
      RECT 21.410 1.570 21.690 5.810 ;
      RECT 38.420 7.710 38.920 8.210 ;
      RECT 20.900 1.330 21.180 5.570 ;
      RECT 21.920 1.330 22.200 5.570 ;
      RECT 22.430 1.570 22.710 5.810 ;
      RECT 22.940 0.030 23.220 5.570 ;
      RECT 39.380 1.570 39.660 6.810 ;
      RECT 20.390 1.570 20.670 5.810 ;
    LAYER Metal3 ;
      RECT 74.640 0.850 76.240 10.410 ;
      RECT 41.950 8.410 61.610 11.610 ;
      RECT 38.420 7.710 38.920 18.590 ;
      RECT 63.300 16.370 64.100 20.030 ;
      RECT 76.460 17.090 77.760 20.030 ;
      RECT 1.400 5.810 6.780 22.030 ;
      RECT 47.780 17.090 55.780 24.930 ;
      RECT 58.460 19.230 60.860 24.930 ;
      RECT 8.650 5.810 22.580 29.070 ;
      RECT 23.580 5.810 37.510 29.070 ;
    LAYER Metal4 ;
      RECT 41.950 8.410 76.240 10.410 ;
      RECT 58.460 19.230 77.760 20.030 ;
      RECT 47.780 22.530 55.780 24.930 ;
      RECT 58.460 22.530 60.860 24.930 ;
      RECT 8.650 26.270 22.580 29.070 ;
      RECT 23.580 26.270 37.510 29.070 ;
      RECT 72.720 20.430 74.320 29.070 ;
      RECT 1.400 20.430 72.720 22.030 ;
    LAYER Metal5 ;
      RECT 47.780 22.530 55.780 24.930 ;
      RECT 58.460 22.530 60.860 24.930 ;
      RECT 57.420 26.070 74.620 43.270 ;
      RECT 0.030 26.070 27.230 38.170 ;
      RECT 0.030 54.270 27.230 66.370 ;
      RECT 12.130 53.270 15.130 54.270 ;
      RECT 0.030 41.170 27.230 53.270 ;
      RECT 0.030 69.370 27.230 81.470 ;
      RECT 0.030 38.170 28.230 41.170 ;
      RECT 0.030 66.370 28.230 69.370 ;
      RECT 28.230 54.270 55.430 81.470 ;
      RECT 40.330 53.270 43.330 54.270 ;
      RECT 28.230 26.070 55.430 53.270 ;
    LAYER TopMetal1 ;
      RECT 58.460 22.530 60.860 42.230 ;
      RECT 60.860 27.110 73.580 42.230 ;
      RECT 1.030 27.070 26.230 38.170 ;
      RECT 1.030 55.270 26.230 66.370 ;
      RECT 12.130 52.270 15.130 55.270 ;
      RECT 1.030 41.170 26.230 52.270 ;
      RECT 1.030 69.370 26.230 80.470 ;
      RECT 1.030 66.370 29.230 69.370 ;
      RECT 29.230 55.270 54.430 80.470 ;
      RECT 40.330 52.270 43.330 55.270 ;
      RECT 1.030 38.170 29.230 41.170 ;
      RECT 29.230 27.070 47.780 52.270 ;
      RECT 47.780 22.530 55.780 24.930 ;
      RECT 47.780 24.930 54.430 52.270 ;
  END
END bootsw

END LIBRARY
