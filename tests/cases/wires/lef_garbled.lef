# Cells with garbled RECT statements
VERSION 5.7 ;

MACRO short_rect
  SIZE 1.380 BY 2.720 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.320 1.075 0.650 ;
    END
  END A
END short_rect

MACRO bad_number
  SIZE 1.380 BY 2.720 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.320 1.075 0.65O 1.315 ;
    END
  END A
END bad_number

END LIBRARY
