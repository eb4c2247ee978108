# Cells of the via point tests; li1 pins, via square 0.17 um, wire at y = 1.195 um
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO CellType STRING ;
END PROPERTYDEFINITIONS

SITE unit
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END unit

MACRO rcv
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    ANTENNAGATEAREA 0.2475 LAYER li1 ;
    PORT
      LAYER li1 ;
        RECT 0.320 1.075 0.650 1.315 ;
    END
  END A
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 1.380 2.805 ;
  END
END rcv

MACRO rcv_large_first
  SIZE 1.380 BY 2.720 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.100 1.000 0.600 1.400 ;
        RECT 0.800 0.500 1.100 0.800 ;
    END
  END A
END rcv_large_first

MACRO rcv_large_last
  SIZE 1.380 BY 2.720 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.800 0.500 1.100 0.800 ;
        RECT 0.100 1.000 0.600 1.400 ;
    END
  END A
END rcv_large_last

MACRO rcv_exact
  SIZE 1.380 BY 2.720 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.400 1.110 0.570 1.280 ;
    END
  END A
END rcv_exact

MACRO rcv_narrow
  SIZE 1.380 BY 2.720 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.320 1.000 0.485 1.400 ;
    END
  END A
END rcv_narrow

MACRO drv_none
  SIZE 1.840 BY 2.720 ;
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER li1 ;
        RECT 0.700 0.900 0.865 1.500 ;
        RECT 1.000 1.115 1.300 1.600 ;
        RECT 0.200 0.200 0.800 0.600 ;
      LAYER met1 ;
        RECT 0.000 0.000 1.840 2.720 ;
    END
  END Y
END drv_none

MACRO drv_two_ab
  SIZE 1.840 BY 2.720 ;
  PIN Y
    PORT
      LAYER li1 ;
        RECT 0.200 0.900 1.600 1.500 ;
        RECT 1.000 1.000 1.300 1.400 ;
        RECT 1.400 1.300 1.700 2.000 ;
    END
  END Y
END drv_two_ab

MACRO drv_two_ba
  SIZE 1.840 BY 2.720 ;
  PIN Y
    PORT
      LAYER li1 ;
        RECT 1.400 1.300 1.700 2.000 ;
        RECT 1.000 1.000 1.300 1.400 ;
        RECT 0.200 0.900 1.600 1.500 ;
    END
  END Y
END drv_two_ba

MACRO drv_exact
  SIZE 1.840 BY 2.720 ;
  PIN Y
    PORT
      LAYER li1 ;
        RECT 0.800 1.110 0.970 1.280 ;
    END
  END Y
END drv_exact

MACRO shifted
  ORIGIN 0.100 0.000 ;
  SIZE 1.380 BY 2.720 ;
END shifted

END LIBRARY
