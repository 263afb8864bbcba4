# kitlib_macros.lef  one good macro and one with a garbled SIZE line
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO kitlib_inv
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER li1 ;
        RECT 0.900 0.300 1.200 2.400 ;
    END
  END Y
END kitlib_inv
MACRO kitlib_garbled
  CLASS CORE ;
  SIZE 1.380 BY two ;
END kitlib_garbled
END LIBRARY
