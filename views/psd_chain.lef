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
  SIZE 84.140 BY 3.490 ;
  SYMMETRY X Y ;
  PIN vg
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.520 2.510 81.620 2.770 ;
    END
  END vg
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 2.950 83.830 3.250 ;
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
        RECT 4.695 0.000 4.985 0.500 ;
    END
  END in2
  PIN in3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.075 0.000 9.365 0.500 ;
    END
  END in3
  PIN in4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.455 0.000 13.745 0.500 ;
    END
  END in4
  PIN in5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.835 0.000 18.125 0.500 ;
    END
  END in5
  PIN in6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.215 0.000 22.505 0.500 ;
    END
  END in6
  PIN in7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.595 0.000 26.885 0.500 ;
    END
  END in7
  PIN in8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.975 0.000 31.265 0.500 ;
    END
  END in8
  PIN in9
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 35.355 0.000 35.645 0.500 ;
    END
  END in9
  PIN in10
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.735 0.000 40.025 0.500 ;
    END
  END in10
  PIN in11
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 44.115 0.000 44.405 0.500 ;
    END
  END in11
  PIN in12
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 48.495 0.000 48.785 0.500 ;
    END
  END in12
  PIN in13
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 52.875 0.000 53.165 0.500 ;
    END
  END in13
  PIN in14
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 57.255 0.000 57.545 0.500 ;
    END
  END in14
  PIN in15
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 61.635 0.000 61.925 0.500 ;
    END
  END in15
  PIN in16
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 66.015 0.000 66.305 0.500 ;
    END
  END in16
  PIN in17
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 70.395 0.000 70.685 0.500 ;
    END
  END in17
  PIN in18
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 74.775 0.000 75.065 0.500 ;
    END
  END in18
  PIN in19
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 79.155 0.000 79.445 0.500 ;
    END
  END in19
  PIN in20
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 83.535 0.000 83.825 0.500 ;
    END
  END in20
  OBS
    LAYER Metal1 ;
      RECT 0.315 0.000 0.605 0.290 ;
      RECT 4.695 0.000 4.985 0.290 ;
      RECT 9.075 0.000 9.365 0.290 ;
      RECT 13.455 0.000 13.745 0.290 ;
      RECT 17.835 0.000 18.125 0.290 ;
      RECT 22.215 0.000 22.505 0.290 ;
      RECT 26.595 0.000 26.885 0.290 ;
      RECT 30.975 0.000 31.265 0.290 ;
      RECT 35.355 0.000 35.645 0.290 ;
      RECT 39.735 0.000 40.025 0.290 ;
      RECT 44.115 0.000 44.405 0.290 ;
      RECT 48.495 0.000 48.785 0.290 ;
      RECT 52.875 0.000 53.165 0.290 ;
      RECT 57.255 0.000 57.545 0.290 ;
      RECT 61.635 0.000 61.925 0.290 ;
      RECT 66.015 0.000 66.305 0.290 ;
      RECT 70.395 0.000 70.685 0.290 ;
      RECT 74.775 0.000 75.065 0.290 ;
      RECT 79.155 0.000 79.445 0.290 ;
      RECT 83.535 0.000 83.825 0.290 ;
      RECT 0.380 0.290 0.540 2.290 ;
      RECT 4.760 0.290 4.920 2.290 ;
      RECT 9.140 0.290 9.300 2.290 ;
      RECT 13.520 0.290 13.680 2.290 ;
      RECT 17.900 0.290 18.060 2.290 ;
      RECT 22.280 0.290 22.440 2.290 ;
      RECT 26.660 0.290 26.820 2.290 ;
      RECT 31.040 0.290 31.200 2.290 ;
      RECT 35.420 0.290 35.580 2.290 ;
      RECT 39.800 0.290 39.960 2.290 ;
      RECT 44.180 0.290 44.340 2.290 ;
      RECT 48.560 0.290 48.720 2.290 ;
      RECT 52.940 0.290 53.100 2.290 ;
      RECT 57.320 0.290 57.480 2.290 ;
      RECT 61.700 0.290 61.860 2.290 ;
      RECT 66.080 0.290 66.240 2.290 ;
      RECT 70.460 0.290 70.620 2.290 ;
      RECT 74.840 0.290 75.000 2.290 ;
      RECT 79.220 0.290 79.380 2.290 ;
      RECT 83.600 0.290 83.760 2.290 ;
  END
END psd_chain

END LIBRARY
