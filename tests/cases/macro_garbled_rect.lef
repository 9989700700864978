VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO toy
  CLASS BLOCK ;
  FOREIGN toy ;
  ORIGIN 10.000 5.000 ;
  SIZE 100.000 BY 50.000 ;
  PIN west
    DIRECTION INOUT ;
    USE ANALOG ;
    ANTENNADIFFAREA 1.000000 ;
    PORT
      LAYER TopMetal2 ;
        RECT -10.000 20.000 -4.000 22.000 ;
    END
  END west
  PIN east
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT 86.000 0.000 90.000 4.000 ;
    END
  END east
  PIN north
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal1 ;
        RECT 30.000 40.000 32.000 ;
    END
  END north
  PIN south
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 50.000 -5.000 51.000 10.000 ;
      LAYER Metal5 ;
        RECT 50.000 9.000 60.000 10.000 ;
    END
  END south
  PIN inner
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.500000 ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 -4.700 2.000 2.000 ;
    END
  END inner
  OBS
      LAYER Metal1 ;
        RECT -10.000 -5.000 90.000 45.000 ;
  END
END toy
END LIBRARY
