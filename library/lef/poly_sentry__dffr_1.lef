VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO poly_sentry__dffr_1
  CLASS CORE ;
  FOREIGN poly_sentry__dffr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.420 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 9.790 0.765 9.960 0.765 9.960 1.275 9.790 1.275 9.790 1.105 9.515 1.105 9.515 1.275 9.345 1.275 9.345 0.935 9.790 0.935 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.105 0.765 1.275 0.765 1.275 1.275 1.065 1.275 1.065 1.105 1.105 1.105 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 5.290 0.265 5.460 0.265 5.460 0.595 5.645 0.595 5.645 0.765 5.835 0.765 5.835 2.125 5.460 2.125 5.460 2.455 5.290 2.455 5.290 2.295 5.075 2.295 5.075 1.955 4.455 1.955 4.455 1.785 3.825 1.785 3.825 1.105 3.995 1.105 3.995 1.615 4.625 1.615 4.625 1.785 5.245 1.785 5.245 1.955 5.665 1.955 5.665 0.935 5.475 0.935 5.475 0.765 5.290 0.765 ;
    END
  END Q
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.585 0.765 4.915 0.935 ;
    END
  END RESET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 12.420 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 12.610 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 12.420 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        POLYGON 0.000 -0.085 12.420 -0.085 12.420 0.085 11.595 0.085 11.595 0.595 11.425 0.595 11.425 0.085 7.500 0.085 7.500 0.595 7.330 0.595 7.330 0.085 4.795 0.085 4.795 0.595 4.625 0.595 4.625 0.085 1.095 0.085 1.095 0.595 0.925 0.595 0.925 0.085 0.000 0.085 ;
        POLYGON 0.410 0.265 0.580 0.265 0.580 0.595 0.315 0.595 0.315 1.785 1.065 1.785 1.065 1.615 1.275 1.615 1.275 1.785 1.235 1.785 1.235 1.955 0.580 1.955 0.580 2.455 0.410 2.455 0.410 1.955 0.145 1.955 0.145 0.425 0.410 0.425 ;
        RECT 1.475 0.265 1.645 2.455 ;
        POLYGON 2.200 0.265 2.370 0.265 2.370 0.425 2.615 0.425 2.615 0.765 2.445 0.765 2.445 0.595 2.200 0.595 ;
        RECT 2.900 0.265 3.070 0.595 ;
        POLYGON 3.960 0.265 4.130 0.265 4.130 0.595 3.535 0.595 3.535 1.955 4.130 1.955 4.130 2.455 3.960 2.455 3.960 2.125 3.365 2.125 3.365 0.425 3.960 0.425 ;
        POLYGON 6.230 0.265 6.400 0.265 6.400 0.595 5.895 0.595 5.895 0.425 6.230 0.425 ;
        POLYGON 6.780 0.265 6.950 0.265 6.950 0.595 6.585 0.595 6.585 0.425 6.780 0.425 ;
        POLYGON 8.390 0.265 8.560 0.265 8.560 0.595 8.380 0.595 8.380 2.455 8.210 2.455 8.210 0.765 7.985 0.765 7.985 0.935 7.815 0.935 7.815 0.595 7.965 0.595 7.965 0.425 8.390 0.425 ;
        RECT 8.820 0.265 8.990 0.595 ;
        POLYGON 9.700 0.265 9.870 0.265 9.870 0.595 9.345 0.595 9.345 0.425 9.700 0.425 ;
        RECT 10.190 0.265 10.360 2.455 ;
        POLYGON 11.940 0.265 12.110 0.265 12.110 0.425 12.275 0.425 12.275 1.955 12.110 1.955 12.110 2.455 11.940 2.455 11.940 1.785 12.105 1.785 12.105 0.595 11.940 0.595 ;
        POLYGON 1.845 0.765 2.015 0.765 2.015 1.105 2.370 1.105 2.370 1.445 2.980 1.445 2.980 1.615 3.075 1.615 3.075 1.785 2.980 1.785 2.980 1.955 2.810 1.955 2.810 1.615 2.200 1.615 2.200 1.275 1.845 1.275 ;
        POLYGON 2.810 0.765 2.980 0.765 2.980 1.275 2.685 1.275 2.685 1.105 2.810 1.105 ;
        POLYGON 3.825 0.765 4.345 0.765 4.345 1.325 4.175 1.325 4.175 0.935 3.825 0.935 ;
        POLYGON 7.045 0.765 7.285 0.765 7.285 1.105 7.985 1.105 7.985 1.615 7.815 1.615 7.815 1.275 7.115 1.275 7.115 0.935 7.045 0.935 ;
        POLYGON 8.605 0.765 8.775 0.765 8.775 0.935 8.990 0.935 8.990 1.275 8.820 1.275 8.820 1.105 8.605 1.105 ;
        POLYGON 10.590 0.765 10.760 0.765 10.760 1.105 10.895 1.105 10.895 1.275 10.590 1.275 ;
        POLYGON 11.185 0.765 11.895 0.765 11.895 1.095 11.815 1.095 11.815 1.615 11.645 1.615 11.645 0.935 11.185 0.935 ;
        POLYGON 5.075 0.995 5.245 0.995 5.245 1.105 5.460 1.105 5.460 1.275 5.245 1.275 5.245 1.325 5.075 1.325 ;
        RECT 0.625 1.105 0.795 1.615 ;
        POLYGON 6.445 1.285 6.615 1.285 6.615 1.445 7.500 1.445 7.500 1.615 6.615 1.615 6.615 1.785 6.400 1.785 6.400 1.955 6.230 1.955 6.230 1.615 6.445 1.615 ;
        RECT 11.130 1.285 11.300 1.615 ;
        RECT 1.845 1.445 2.015 1.955 ;
        POLYGON 8.605 1.445 9.975 1.445 9.975 1.615 9.960 1.615 9.960 1.955 9.790 1.955 9.790 1.615 8.775 1.615 8.775 1.955 8.605 1.955 ;
        POLYGON 10.590 1.445 10.760 1.445 10.760 2.125 11.095 2.125 11.095 2.295 10.590 2.295 ;
        POLYGON 9.115 1.785 9.515 1.785 9.515 2.125 9.870 2.125 9.870 2.455 9.700 2.455 9.700 2.295 9.345 2.295 9.345 1.955 9.115 1.955 ;
        POLYGON 0.925 2.125 1.095 2.125 1.095 2.635 4.625 2.635 4.625 2.125 4.795 2.125 4.795 2.635 6.230 2.635 6.230 2.125 6.400 2.125 6.400 2.635 7.465 2.635 7.465 2.125 7.635 2.125 7.635 2.635 8.820 2.635 8.820 2.125 8.990 2.125 8.990 2.635 11.425 2.635 11.425 2.125 11.595 2.125 11.595 2.635 12.420 2.635 12.420 2.805 0.000 2.805 0.000 2.635 0.925 2.635 ;
        POLYGON 1.845 2.125 2.370 2.125 2.370 2.455 2.200 2.455 2.200 2.295 1.845 2.295 ;
        POLYGON 2.900 2.125 3.075 2.125 3.075 2.295 3.070 2.295 3.070 2.455 2.900 2.455 ;
        RECT 6.780 2.125 6.950 2.455 ;
      LAYER met1 ;
        POLYGON 2.840 0.395 3.130 0.395 3.130 0.440 5.835 0.440 5.835 0.395 6.125 0.395 6.125 0.625 5.835 0.625 5.835 0.580 3.130 0.580 3.130 0.625 2.840 0.625 ;
        POLYGON 6.525 0.395 6.815 0.395 6.815 0.440 8.760 0.440 8.760 0.395 9.050 0.395 9.050 0.625 8.760 0.625 8.760 0.580 6.815 0.580 6.815 0.625 6.525 0.625 ;
        POLYGON 9.285 0.395 9.575 0.395 9.575 0.625 9.500 0.625 9.500 0.920 8.580 0.920 8.580 1.460 9.270 1.460 9.270 1.755 9.345 1.755 9.345 1.985 9.055 1.985 9.055 1.755 9.130 1.755 9.130 1.600 7.560 1.600 7.560 1.645 7.270 1.645 7.270 1.415 7.560 1.415 7.560 1.460 8.440 1.460 8.440 0.780 9.360 0.780 9.360 0.625 9.285 0.625 ;
        POLYGON 11.880 0.395 12.170 0.395 12.170 0.625 11.880 0.625 11.880 1.260 10.955 1.260 10.955 1.305 10.745 1.305 10.745 1.600 10.035 1.600 10.035 1.645 9.745 1.645 9.745 1.415 10.035 1.415 10.035 1.460 10.605 1.460 10.605 1.120 10.665 1.120 10.665 1.075 10.955 1.075 10.955 1.120 11.740 1.120 11.740 0.440 11.880 0.440 ;
        POLYGON 2.385 0.565 2.675 0.565 2.675 0.780 3.765 0.780 3.765 0.735 4.055 0.735 4.055 0.965 3.765 0.965 3.765 0.920 0.300 0.920 0.300 1.460 0.780 1.460 0.780 1.970 2.000 1.970 2.000 2.095 2.075 2.095 2.075 2.325 1.785 2.325 1.785 2.110 0.640 2.110 0.640 1.600 0.160 1.600 0.160 0.780 2.385 0.780 ;
        POLYGON 4.685 0.735 4.975 0.735 4.975 0.780 6.985 0.780 6.985 0.735 7.275 0.735 7.275 0.965 6.985 0.965 6.985 0.920 4.975 0.920 4.975 0.965 4.685 0.965 ;
        POLYGON 7.755 0.735 8.045 0.735 8.045 0.965 7.660 0.965 7.660 1.260 5.520 1.260 5.520 1.305 5.230 1.305 5.230 1.075 5.520 1.075 5.520 1.120 7.520 1.120 7.520 0.780 7.755 0.780 ;
        POLYGON 9.730 0.735 10.020 0.735 10.020 0.780 11.125 0.780 11.125 0.735 11.415 0.735 11.415 0.965 11.125 0.965 11.125 0.920 10.020 0.920 10.020 0.965 9.730 0.965 ;
        POLYGON 0.565 1.075 0.855 1.075 0.855 1.120 1.785 1.120 1.785 1.075 2.075 1.075 2.075 1.305 1.785 1.305 1.785 1.260 0.855 1.260 0.855 1.305 0.565 1.305 ;
        POLYGON 2.625 1.075 2.915 1.075 2.915 1.305 2.625 1.305 2.625 1.260 2.355 1.260 2.355 1.600 2.140 1.600 2.140 1.770 2.075 1.770 2.075 1.815 1.785 1.815 1.785 1.770 1.335 1.770 1.335 1.815 1.045 1.815 1.045 1.585 1.335 1.585 1.335 1.630 1.785 1.630 1.785 1.585 2.000 1.585 2.000 1.460 2.215 1.460 2.215 1.120 2.625 1.120 ;
        POLYGON 8.760 1.075 9.050 1.075 9.050 1.120 10.130 1.120 10.130 1.075 10.420 1.075 10.420 1.305 10.130 1.305 10.130 1.260 9.050 1.260 9.050 1.305 8.760 1.305 ;
        POLYGON 11.070 1.415 11.360 1.415 11.360 1.645 11.080 1.645 11.080 1.940 10.620 1.940 10.620 2.110 9.675 2.110 9.675 2.280 8.440 2.280 8.440 2.325 8.150 2.325 8.150 2.095 8.440 2.095 8.440 2.140 9.535 2.140 9.535 1.970 10.480 1.970 10.480 1.800 10.940 1.800 10.940 1.460 11.070 1.460 ;
        POLYGON 11.585 1.415 11.875 1.415 11.875 1.645 11.800 1.645 11.800 2.280 11.155 2.280 11.155 2.325 10.865 2.325 10.865 2.095 11.155 2.095 11.155 2.140 11.660 2.140 11.660 1.645 11.585 1.645 ;
        POLYGON 2.920 1.460 6.935 1.460 6.935 1.800 8.545 1.800 8.545 1.755 8.835 1.755 8.835 1.985 8.545 1.985 8.545 1.940 6.795 1.940 6.795 1.600 3.135 1.600 3.135 1.815 2.845 1.815 2.845 1.585 2.920 1.585 ;
        POLYGON 3.305 1.755 3.595 1.755 3.595 1.800 6.170 1.800 6.170 1.755 6.460 1.755 6.460 1.985 6.170 1.985 6.170 1.940 3.595 1.940 3.595 1.985 3.305 1.985 ;
        POLYGON 2.845 2.095 3.135 2.095 3.135 2.140 6.720 2.140 6.720 2.095 7.010 2.095 7.010 2.325 6.720 2.325 6.720 2.280 3.135 2.280 3.135 2.325 2.845 2.325 ;
  END
END poly_sentry__dffr_1

END LIBRARY
