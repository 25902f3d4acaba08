# Small LEF for the kit reader tests
VERSION 5.8 ;

MACRO NODIR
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
    USE SIGNAL ;
    PORT
      LAYER M1 ;
        RECT 0.05 0 0.068 0.1 ;
    END
  END Y
END NODIR

MACRO NOSIZE
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
  END A
END NOSIZE

END LIBRARY
