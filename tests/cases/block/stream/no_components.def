VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_inverters ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 5880 ) ;
ROW ROW_0 stageslice_7t 960 0 N DO 6 BY 1 STEP 480 0 ;
ROW ROW_1 stageslice_7t 960 2940 FS DO 6 BY 1 STEP 480 0 ;
END DESIGN
