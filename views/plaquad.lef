VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# plaquad: abstract written by plaquad/views_lef.py from the layout (do not edit)
MACRO plaquad
  CLASS BLOCK ;
  FOREIGN plaquad ;
  ORIGIN 0 0 ;
  SIZE 144.710 BY 98.960 ;
  SYMMETRY X Y ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 19.830 0.000 20.170 0.900 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.230 0.000 10.570 0.900 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 22.230 0.000 22.570 0.900 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.030 0.000 11.370 0.900 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 23.030 0.000 23.370 0.900 ;
    END
  END A4
  PIN CE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 128.630 0.000 128.970 0.900 ;
    END
  END CE
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.830 0.000 6.170 0.900 ;
    END
  END CLK
  PIN DIN0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 140.630 0.000 140.970 0.900 ;
    END
  END DIN0
  PIN DIN1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 117.430 0.000 117.770 0.900 ;
    END
  END DIN1
  PIN DIN2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 129.430 0.000 129.770 0.900 ;
    END
  END DIN2
  PIN DIN3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 141.430 0.000 141.770 0.900 ;
    END
  END DIN3
  PIN DIN4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 118.230 0.000 118.570 0.900 ;
    END
  END DIN4
  PIN DIN5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 130.230 0.000 130.570 0.900 ;
    END
  END DIN5
  PIN DIN6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 142.230 0.000 142.570 0.900 ;
    END
  END DIN6
  PIN DIN7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 119.030 0.000 119.370 0.900 ;
    END
  END DIN7
  PIN DOUT0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.830 0.000 12.170 0.900 ;
    END
  END DOUT0
  PIN DOUT1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 23.830 0.000 24.170 0.900 ;
    END
  END DOUT1
  PIN DOUT2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 35.030 0.000 35.370 0.900 ;
    END
  END DOUT2
  PIN DOUT3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 47.030 0.000 47.370 0.900 ;
    END
  END DOUT3
  PIN DOUT4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 59.030 0.000 59.370 0.900 ;
    END
  END DOUT4
  PIN DOUT5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 71.030 0.000 71.370 0.900 ;
    END
  END DOUT5
  PIN DOUT6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 83.030 0.000 83.370 0.900 ;
    END
  END DOUT6
  PIN DOUT7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 95.030 0.000 95.370 0.900 ;
    END
  END DOUT7
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.830 0.000 2.170 0.900 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met4 ;
        RECT 139.710 0.000 141.710 1.000 ;
    END
  END VDD
  PIN VRET
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met4 ;
        RECT 133.710 0.000 135.710 1.000 ;
    END
  END VRET
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met4 ;
        RECT 136.710 0.000 138.710 1.000 ;
    END
  END VSS
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 116.630 0.000 116.970 0.900 ;
    END
  END WE
  OBS
      LAYER li1 ;
        RECT 0.600 2.240 143.000 97.920 ;
      LAYER met1 ;
        RECT 0.215 2.000 143.000 98.960 ;
      LAYER met2 ;
        RECT 0.215 2.040 143.000 98.960 ;
      LAYER met3 ;
        RECT 0.000 0.000 1.530 1.200 ;
        RECT 2.470 0.000 5.530 1.200 ;
        RECT 6.470 0.000 9.930 1.200 ;
        RECT 12.470 0.000 19.530 1.200 ;
        RECT 20.470 0.000 21.930 1.200 ;
        RECT 24.470 0.000 34.730 1.200 ;
        RECT 35.670 0.000 46.730 1.200 ;
        RECT 47.670 0.000 58.730 1.200 ;
        RECT 59.670 0.000 70.730 1.200 ;
        RECT 71.670 0.000 82.730 1.200 ;
        RECT 83.670 0.000 94.730 1.200 ;
        RECT 95.670 0.000 116.330 1.200 ;
        RECT 119.670 0.000 128.330 1.200 ;
        RECT 130.870 0.000 140.330 1.200 ;
        RECT 0.000 1.200 142.870 98.710 ;
        RECT 142.870 0.000 144.000 98.710 ;
      LAYER met4 ;
        RECT 0.830 0.000 133.410 1.300 ;
        RECT 136.010 0.000 136.410 1.300 ;
        RECT 139.010 0.000 139.410 1.300 ;
        RECT 0.830 1.300 142.010 90.370 ;
        RECT 142.010 0.000 144.000 90.370 ;
      LAYER mcon ;
        RECT 0.715 2.240 142.885 97.920 ;
      LAYER via ;
        RECT 0.325 2.125 142.875 98.335 ;
      LAYER via2 ;
        RECT 0.300 2.100 142.500 98.610 ;
      LAYER via3 ;
        RECT 1.100 0.500 143.900 90.300 ;
  END
END plaquad

END LIBRARY
