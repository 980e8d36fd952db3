# lefobs case: an OBS rectangle cut short
VERSION 5.7 ;
MACRO lef_garbled
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 20.000 ;
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 20.000 ;
  END
END lef_garbled
END LIBRARY
