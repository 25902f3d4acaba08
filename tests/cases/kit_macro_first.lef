MACRO NOHEADER
  CLASS CORE ;
  SIZE 0.108 BY 0.27 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M1 ;
        RECT 0 0 0.018 0.1 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M1 ;
        RECT 0.05 0 0.068 0.1 ;
    END
  END Y
END NOHEADER

END LIBRARY
