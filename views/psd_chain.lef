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
  SIZE 98.430 BY 5.765 ;
  SYMMETRY X Y ;
  PIN vg
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.755 4.785 95.675 5.045 ;
    END
  END vg
  PIN well
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 5.225 98.120 5.525 ;
    END
  END well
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
        RECT 5.165 0.000 5.455 0.500 ;
    END
  END in2
  PIN in3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.015 0.000 10.305 0.500 ;
    END
  END in3
  PIN in4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.865 0.000 15.155 0.500 ;
    END
  END in4
  PIN in5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.715 0.000 20.005 0.500 ;
    END
  END in5
  PIN in6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.565 0.000 24.855 0.500 ;
    END
  END in6
  PIN in7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.415 0.000 29.705 0.500 ;
    END
  END in7
  PIN in8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 34.265 0.000 34.555 0.500 ;
    END
  END in8
  PIN in9
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.115 0.000 39.405 0.500 ;
    END
  END in9
  PIN in10
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 43.965 0.000 44.255 0.500 ;
    END
  END in10
  PIN in11
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 48.815 0.000 49.105 0.500 ;
    END
  END in11
  PIN in12
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 53.665 0.000 53.955 0.500 ;
    END
  END in12
  PIN in13
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 58.515 0.000 58.805 0.500 ;
    END
  END in13
  PIN in14
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 63.365 0.000 63.655 0.500 ;
    END
  END in14
  PIN in15
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 68.215 0.000 68.505 0.500 ;
    END
  END in15
  PIN in16
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 73.065 0.000 73.355 0.500 ;
    END
  END in16
  PIN in17
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 77.915 0.000 78.205 0.500 ;
    END
  END in17
  PIN in18
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 82.765 0.000 83.055 0.500 ;
    END
  END in18
  PIN in19
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 87.615 0.000 87.905 0.500 ;
    END
  END in19
  PIN in20
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 92.465 0.000 92.755 0.500 ;
    END
  END in20
  PIN vx
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 97.825 0.000 98.115 0.500 ;
    END
  END vx
  OBS
    LAYER Metal1 ;
      RECT 0.315 0.000 0.605 0.290 ;
      RECT 5.165 0.000 5.455 0.290 ;
      RECT 10.015 0.000 10.305 0.290 ;
      RECT 14.865 0.000 15.155 0.290 ;
      RECT 19.715 0.000 20.005 0.290 ;
      RECT 24.565 0.000 24.855 0.290 ;
      RECT 29.415 0.000 29.705 0.290 ;
      RECT 34.265 0.000 34.555 0.290 ;
      RECT 39.115 0.000 39.405 0.290 ;
      RECT 43.965 0.000 44.255 0.290 ;
      RECT 48.815 0.000 49.105 0.290 ;
      RECT 53.665 0.000 53.955 0.290 ;
      RECT 58.515 0.000 58.805 0.290 ;
      RECT 63.365 0.000 63.655 0.290 ;
      RECT 68.215 0.000 68.505 0.290 ;
      RECT 73.065 0.000 73.355 0.290 ;
      RECT 77.915 0.000 78.205 0.290 ;
      RECT 82.765 0.000 83.055 0.290 ;
      RECT 87.615 0.000 87.905 0.290 ;
      RECT 92.465 0.000 92.755 0.290 ;
      RECT 97.825 0.000 98.115 0.290 ;
      RECT 0.380 0.290 0.540 4.445 ;
      RECT 5.230 0.290 5.390 4.445 ;
      RECT 10.080 0.290 10.240 4.445 ;
      RECT 14.930 0.290 15.090 4.445 ;
      RECT 19.780 0.290 19.940 4.445 ;
      RECT 24.630 0.290 24.790 4.445 ;
      RECT 29.480 0.290 29.640 4.445 ;
      RECT 34.330 0.290 34.490 4.445 ;
      RECT 39.180 0.290 39.340 4.445 ;
      RECT 44.030 0.290 44.190 4.445 ;
      RECT 48.880 0.290 49.040 4.445 ;
      RECT 53.730 0.290 53.890 4.445 ;
      RECT 58.580 0.290 58.740 4.445 ;
      RECT 63.430 0.290 63.590 4.445 ;
      RECT 68.280 0.290 68.440 4.445 ;
      RECT 73.130 0.290 73.290 4.445 ;
      RECT 77.980 0.290 78.140 4.445 ;
      RECT 82.830 0.290 82.990 4.445 ;
      RECT 87.680 0.290 87.840 4.445 ;
      RECT 92.530 0.290 92.690 4.445 ;
      RECT 97.890 0.290 98.050 4.445 ;
      RECT 93.040 0.445 93.200 4.785 ;
  END
END psd_chain

END LIBRARY
