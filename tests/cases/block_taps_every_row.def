VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_taps_every_row ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 18400 20400 ) ;
ROW ROW_0 ks12t 4600 4080 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_1 ks12t 4600 8160 FS DO 20 BY 1 STEP 460 0 ;
ROW ROW_2 ks12t 4600 12240 N DO 20 BY 1 STEP 460 0 ;
COMPONENTS 4 ;
    - TAP_0 tap_1 + PLACED ( 4600 4080 ) N ;
    - TAP_1 tap_1 + PLACED ( 13340 8160 ) FS ;
    - TAP_2 tap_1 + PLACED ( 4600 12240 ) N ;
    - u_inv inv_1 + PLACED ( 6900 8160 ) FS ;
END COMPONENTS
END DESIGN
