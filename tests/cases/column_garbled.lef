# RECT cut short
VERSION 5.7 ;
MACRO column_garbled
  CLASS CORE ;
  SIZE 2.760 BY 2.720 ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.235 ;
    END
  END P
END column_garbled
END LIBRARY
