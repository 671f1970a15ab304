VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# plaquad: abstract written by plaquad/views/views_lef.py from the layout (do not edit)
MACRO plaquad
  CLASS BLOCK ;
  FOREIGN plaquad ;
  ORIGIN 0 0 ;
  SIZE 130.690 BY 104.960 ;
  SYMMETRY X Y ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 118.830 0.000 119.170 0.900 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 54.830 0.000 55.170 0.900 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 66.830 0.000 67.170 0.900 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 78.830 0.000 79.170 0.900 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 90.830 0.000 91.170 0.900 ;
    END
  END A4
  PIN CE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 114.830 0.000 115.170 0.900 ;
    END
  END CE
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 103.230 0.000 103.570 0.900 ;
    END
  END CLK
  PIN DIN0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 126.830 0.000 127.170 0.900 ;
    END
  END DIN0
  PIN DIN1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.030 0.000 10.370 0.900 ;
    END
  END DIN1
  PIN DIN2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 22.030 0.000 22.370 0.900 ;
    END
  END DIN2
  PIN DIN3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.830 0.000 11.170 0.900 ;
    END
  END DIN3
  PIN DIN4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 22.830 0.000 23.170 0.900 ;
    END
  END DIN4
  PIN DIN5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.630 0.000 11.970 0.900 ;
    END
  END DIN5
  PIN DIN6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 23.630 0.000 23.970 0.900 ;
    END
  END DIN6
  PIN DIN7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 116.430 0.000 116.770 0.900 ;
    END
  END DIN7
  PIN DOUT0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 12.430 0.000 12.770 0.900 ;
    END
  END DOUT0
  PIN DOUT1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 24.430 0.000 24.770 0.900 ;
    END
  END DOUT1
  PIN DOUT2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 34.830 0.000 35.170 0.900 ;
    END
  END DOUT2
  PIN DOUT3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 46.830 0.000 47.170 0.900 ;
    END
  END DOUT3
  PIN DOUT4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 58.830 0.000 59.170 0.900 ;
    END
  END DOUT4
  PIN DOUT5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 70.830 0.000 71.170 0.900 ;
    END
  END DOUT5
  PIN DOUT6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 82.830 0.000 83.170 0.900 ;
    END
  END DOUT6
  PIN DOUT7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 94.830 0.000 95.170 0.900 ;
    END
  END DOUT7
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.630 0.000 1.970 0.900 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met4 ;
        RECT 125.590 0.000 127.590 1.000 ;
    END
  END VDD
  PIN VRET
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met4 ;
        RECT 119.590 0.000 121.590 1.000 ;
    END
  END VRET
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met4 ;
        RECT 122.590 0.000 124.590 1.000 ;
    END
  END VSS
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 104.030 0.000 104.370 0.900 ;
    END
  END WE
  OBS
      LAYER li1 ;
        RECT 0.400 2.240 130.490 103.920 ;
      LAYER met1 ;
        RECT 0.400 2.000 130.590 104.960 ;
      LAYER met2 ;
        RECT 0.400 2.160 130.590 104.960 ;
      LAYER met3 ;
        RECT 0.480 0.000 1.330 1.200 ;
        RECT 2.270 0.000 9.730 1.200 ;
        RECT 13.070 0.000 21.730 1.200 ;
        RECT 25.070 0.000 34.530 1.200 ;
        RECT 35.470 0.000 46.530 1.200 ;
        RECT 47.470 0.000 54.530 1.200 ;
        RECT 55.470 0.000 58.530 1.200 ;
        RECT 59.470 0.000 66.530 1.200 ;
        RECT 67.470 0.000 70.530 1.200 ;
        RECT 71.470 0.000 78.530 1.200 ;
        RECT 79.470 0.000 82.530 1.200 ;
        RECT 83.470 0.000 90.530 1.200 ;
        RECT 91.470 0.000 94.530 1.200 ;
        RECT 95.470 0.000 102.930 1.200 ;
        RECT 104.670 0.000 114.530 1.200 ;
        RECT 115.470 0.000 116.130 1.200 ;
        RECT 117.070 0.000 118.530 1.200 ;
        RECT 119.470 0.000 126.530 1.200 ;
        RECT 0.480 1.200 127.470 104.710 ;
        RECT 127.470 0.000 129.350 104.710 ;
      LAYER met4 ;
        RECT 0.630 0.000 119.290 1.300 ;
        RECT 121.890 0.000 122.290 1.300 ;
        RECT 124.890 0.000 125.290 1.300 ;
        RECT 0.630 1.300 127.890 91.970 ;
        RECT 127.890 0.000 129.370 91.970 ;
      LAYER mcon ;
        RECT 0.515 2.240 130.195 103.920 ;
      LAYER via ;
        RECT 0.575 2.245 130.185 104.335 ;
      LAYER via2 ;
        RECT 0.550 2.220 129.250 104.610 ;
      LAYER via3 ;
        RECT 0.900 0.500 129.100 91.900 ;
  END
END plaquad

END LIBRARY
