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
  SIZE 105.630 BY 5.445 ;
  SYMMETRY X Y ;
  PIN vg
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.935 4.465 102.695 4.725 ;
    END
  END vg
  PIN well
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 4.905 105.320 5.205 ;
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
        RECT 5.525 0.000 5.815 0.500 ;
    END
  END in2
  PIN in3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.735 0.000 11.025 0.500 ;
    END
  END in3
  PIN in4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.945 0.000 16.235 0.500 ;
    END
  END in4
  PIN in5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.155 0.000 21.445 0.500 ;
    END
  END in5
  PIN in6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.365 0.000 26.655 0.500 ;
    END
  END in6
  PIN in7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 31.575 0.000 31.865 0.500 ;
    END
  END in7
  PIN in8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 36.785 0.000 37.075 0.500 ;
    END
  END in8
  PIN in9
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 41.995 0.000 42.285 0.500 ;
    END
  END in9
  PIN in10
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 47.205 0.000 47.495 0.500 ;
    END
  END in10
  PIN in11
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 52.415 0.000 52.705 0.500 ;
    END
  END in11
  PIN in12
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 57.625 0.000 57.915 0.500 ;
    END
  END in12
  PIN in13
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 62.835 0.000 63.125 0.500 ;
    END
  END in13
  PIN in14
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 68.045 0.000 68.335 0.500 ;
    END
  END in14
  PIN in15
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 73.255 0.000 73.545 0.500 ;
    END
  END in15
  PIN in16
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 78.465 0.000 78.755 0.500 ;
    END
  END in16
  PIN in17
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 83.675 0.000 83.965 0.500 ;
    END
  END in17
  PIN in18
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 88.885 0.000 89.175 0.500 ;
    END
  END in18
  PIN in19
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 94.095 0.000 94.385 0.500 ;
    END
  END in19
  PIN in20
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 99.305 0.000 99.595 0.500 ;
    END
  END in20
  PIN vx
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 105.025 0.000 105.315 0.500 ;
    END
  END vx
  OBS
    LAYER Metal1 ;
      RECT 0.315 0.000 0.605 0.290 ;
      RECT 5.525 0.000 5.815 0.290 ;
      RECT 10.735 0.000 11.025 0.290 ;
      RECT 15.945 0.000 16.235 0.290 ;
      RECT 21.155 0.000 21.445 0.290 ;
      RECT 26.365 0.000 26.655 0.290 ;
      RECT 31.575 0.000 31.865 0.290 ;
      RECT 36.785 0.000 37.075 0.290 ;
      RECT 41.995 0.000 42.285 0.290 ;
      RECT 47.205 0.000 47.495 0.290 ;
      RECT 52.415 0.000 52.705 0.290 ;
      RECT 57.625 0.000 57.915 0.290 ;
      RECT 62.835 0.000 63.125 0.290 ;
      RECT 68.045 0.000 68.335 0.290 ;
      RECT 73.255 0.000 73.545 0.290 ;
      RECT 78.465 0.000 78.755 0.290 ;
      RECT 83.675 0.000 83.965 0.290 ;
      RECT 88.885 0.000 89.175 0.290 ;
      RECT 94.095 0.000 94.385 0.290 ;
      RECT 99.305 0.000 99.595 0.290 ;
      RECT 105.025 0.000 105.315 0.290 ;
      RECT 0.380 0.290 0.540 4.115 ;
      RECT 5.590 0.290 5.750 4.115 ;
      RECT 10.800 0.290 10.960 4.115 ;
      RECT 16.010 0.290 16.170 4.115 ;
      RECT 21.220 0.290 21.380 4.115 ;
      RECT 26.430 0.290 26.590 4.115 ;
      RECT 31.640 0.290 31.800 4.115 ;
      RECT 36.850 0.290 37.010 4.115 ;
      RECT 42.060 0.290 42.220 4.115 ;
      RECT 47.270 0.290 47.430 4.115 ;
      RECT 52.480 0.290 52.640 4.115 ;
      RECT 57.690 0.290 57.850 4.115 ;
      RECT 62.900 0.290 63.060 4.115 ;
      RECT 68.110 0.290 68.270 4.115 ;
      RECT 73.320 0.290 73.480 4.115 ;
      RECT 78.530 0.290 78.690 4.115 ;
      RECT 83.740 0.290 83.900 4.115 ;
      RECT 88.950 0.290 89.110 4.115 ;
      RECT 94.160 0.290 94.320 4.115 ;
      RECT 99.370 0.290 99.530 4.115 ;
      RECT 105.090 0.290 105.250 4.115 ;
      RECT 99.880 0.455 100.040 4.465 ;
  END
END psd_chain

END LIBRARY
