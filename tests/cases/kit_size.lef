# Small LEF whose macros each have one side of zero
VERSION 5.8 ;

MACRO ZEROHEIGHT
  CLASS CORE ;
  SIZE 0.108 BY 0 ;
  PIN A
    DIRECTION INPUT ;
  END A
END ZEROHEIGHT

MACRO ZEROWIDTH
  CLASS CORE ;
  SIZE 0 BY 0.27 ;
  PIN A
    DIRECTION INPUT ;
  END A
END ZEROWIDTH

END LIBRARY
