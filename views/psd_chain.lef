VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO psd_chain
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN psd_chain 0 0 ;
  SIZE 68.085 BY 9.595 ;
  SYMMETRY X Y ;
  PIN vg
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.095 8.615 65.985 8.875 ;
    END
  END vg
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 9.055 67.775 9.355 ;
    END
  END vdd
  PIN in1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.315 0.000 0.605 0.500 ;
    END
  END in1
  PIN in2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.850 0.000 4.140 0.500 ;
    END
  END in2
  PIN in3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.385 0.000 7.675 0.500 ;
    END
  END in3
  PIN in4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.920 0.000 11.210 0.500 ;
    END
  END in4
  PIN in5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.455 0.000 14.745 0.500 ;
    END
  END in5
  PIN in6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.990 0.000 18.280 0.500 ;
    END
  END in6
  PIN in7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.525 0.000 21.815 0.500 ;
    END
  END in7
  PIN in8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.060 0.000 25.350 0.500 ;
    END
  END in8
  PIN in9
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.595 0.000 28.885 0.500 ;
    END
  END in9
  PIN in10
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.130 0.000 32.420 0.500 ;
    END
  END in10
  PIN in11
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 35.665 0.000 35.955 0.500 ;
    END
  END in11
  PIN in12
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.200 0.000 39.490 0.500 ;
    END
  END in12
  PIN in13
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 42.735 0.000 43.025 0.500 ;
    END
  END in13
  PIN in14
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 46.270 0.000 46.560 0.500 ;
    END
  END in14
  PIN in15
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.805 0.000 50.095 0.500 ;
    END
  END in15
  PIN in16
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 53.340 0.000 53.630 0.500 ;
    END
  END in16
  PIN in17
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.875 0.000 57.165 0.500 ;
    END
  END in17
  PIN in18
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 60.410 0.000 60.700 0.500 ;
    END
  END in18
  PIN in19
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 63.945 0.000 64.235 0.500 ;
    END
  END in19
  PIN in20
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 67.480 0.000 67.770 0.500 ;
    END
  END in20
  OBS
    LAYER Metal1 ;
      RECT 0.315 0.000 0.605 0.290 ;
      RECT 3.850 0.000 4.140 0.290 ;
      RECT 7.385 0.000 7.675 0.290 ;
      RECT 10.920 0.000 11.210 0.290 ;
      RECT 14.455 0.000 14.745 0.290 ;
      RECT 17.990 0.000 18.280 0.290 ;
      RECT 21.525 0.000 21.815 0.290 ;
      RECT 25.060 0.000 25.350 0.290 ;
      RECT 28.595 0.000 28.885 0.290 ;
      RECT 32.130 0.000 32.420 0.290 ;
      RECT 35.665 0.000 35.955 0.290 ;
      RECT 39.200 0.000 39.490 0.290 ;
      RECT 42.735 0.000 43.025 0.290 ;
      RECT 46.270 0.000 46.560 0.290 ;
      RECT 49.805 0.000 50.095 0.290 ;
      RECT 53.340 0.000 53.630 0.290 ;
      RECT 56.875 0.000 57.165 0.290 ;
      RECT 60.410 0.000 60.700 0.290 ;
      RECT 63.945 0.000 64.235 0.290 ;
      RECT 67.480 0.000 67.770 0.290 ;
      RECT 0.380 0.290 0.540 8.230 ;
      RECT 3.915 0.290 4.075 8.230 ;
      RECT 7.450 0.290 7.610 8.230 ;
      RECT 10.985 0.290 11.145 8.230 ;
      RECT 14.520 0.290 14.680 8.230 ;
      RECT 18.055 0.290 18.215 8.230 ;
      RECT 21.590 0.290 21.750 8.230 ;
      RECT 25.125 0.290 25.285 8.230 ;
      RECT 28.660 0.290 28.820 8.230 ;
      RECT 32.195 0.290 32.355 8.230 ;
      RECT 35.730 0.290 35.890 8.230 ;
      RECT 39.265 0.290 39.425 8.230 ;
      RECT 42.800 0.290 42.960 8.230 ;
      RECT 46.335 0.290 46.495 8.230 ;
      RECT 49.870 0.290 50.030 8.230 ;
      RECT 53.405 0.290 53.565 8.230 ;
      RECT 56.940 0.290 57.100 8.230 ;
      RECT 60.475 0.290 60.635 8.230 ;
      RECT 64.010 0.290 64.170 8.230 ;
      RECT 67.545 0.290 67.705 8.230 ;
  END
END psd_chain

END LIBRARY
