# Small LEF whose input pin gives its DIRECTION after its PORT block
VERSION 5.8 ;

MACRO PORTFIRST
  CLASS CORE ;
  SIZE 0.162 BY 0.27 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER M1 ;
        RECT 0 0 0.018 0.1 ;
    END
    DIRECTION INPUT ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M1 ;
        RECT 0.05 0 0.068 0.1 ;
    END
  END Y
END PORTFIRST

END LIBRARY
