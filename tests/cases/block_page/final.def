VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 15640 16320 ) ;
ROW ROW_0 ks12t 4600 4080 N DO 14 BY 1 STEP 460 0 ;
ROW ROW_1 ks12t 4600 8160 FS DO 14 BY 1 STEP 460 0 ;
COMPONENTS 15 ;
    - TAP_TAPCELL_ROW_0_0 tap_1 + FIXED ( 4600 4080 ) N ;
    - TAP_TAPCELL_ROW_1_1 tap_1 + FIXED ( 4600 8160 ) FS ;
    - u_inv inv_1 + PLACED ( 5060 4080 ) N ;
    - u_and dom_and2_1_mixed + PLACED ( 6440 4080 ) N ;
    - u_ao dom_ao21_1_fast + PLACED ( 5060 8160 ) FS ;
    - FILLER_0_0 tap_1 + SOURCE DIST + PLACED ( 9200 4080 ) N ;
    - FILLER_0_1 tap_1 + SOURCE DIST + PLACED ( 9660 4080 ) N ;
    - FILLER_0_2 tap_1 + SOURCE DIST + PLACED ( 10120 4080 ) N ;
    - FILLER_0_3 tap_1 + SOURCE DIST + PLACED ( 10580 4080 ) N ;
    - FILLER_1_0 tap_1 + SOURCE DIST + PLACED ( 8280 8160 ) FS ;
    - FILLER_1_1 tap_1 + SOURCE DIST + PLACED ( 8740 8160 ) FS ;
    - FILLER_1_2 tap_1 + SOURCE DIST + PLACED ( 9200 8160 ) FS ;
    - FILLER_1_3 tap_1 + SOURCE DIST + PLACED ( 9660 8160 ) FS ;
    - FILLER_1_4 tap_1 + SOURCE DIST + PLACED ( 10120 8160 ) FS ;
    - FILLER_1_5 tap_1 + SOURCE DIST + PLACED ( 10580 8160 ) FS ;
END COMPONENTS
END DESIGN
