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
NETS 5 ;
    - A ( PIN A ) ( u_inv A ) ( u_and B ) ( u_ao A2 ) + USE SIGNAL
      + ROUTED met2 ( 5290 0 0 ) ( * 6970 )
      NEW met1 ( 5290 6970 ) ( 7130 * )
      NEW met1 ( 5290 6970 ) M1M2_PR
      NEW li1 ( 7130 6970 ) L1M1_PR_MR
      NEW met2 ( 5290 0 ) RECT ( -70 0 70 300 )  ;
    - CLK ( PIN CLK ) ( u_and CLK ) ( u_ao CLK ) + USE SIGNAL
      + ROUTED met1 ( 6210 10370 ) ( 12650 * )
      NEW met2 ( 12650 10370 ) ( * 16320 0 )
      NEW met1 ( 12650 10370 ) M1M2_PR
      NEW li1 ( 6210 10370 ) L1M1_PR_MR ;
    - Y ( PIN Y ) ( u_and Y ) ( u_ao B1 ) + USE SIGNAL
      + ROUTED met2 ( 8510 5610 ) ( * 8010 )
      NEW met1 ( 8510 5610 ) M1M2_PR
      NEW met1 ( 8510 8010 ) M1M2_PR ;
    - Z ( PIN Z ) ( u_ao Y ) + USE SIGNAL ;
    - n ( u_inv Y ) ( u_and A ) ( u_ao A1 ) + USE SIGNAL
      + ROUTED met1 ( 5750 5950 ) ( 7590 * )
      NEW li1 ( 5750 5950 ) L1M1_PR_MR
      NEW li1 ( 7590 5950 ) L1M1_PR_MR ;
END NETS
END DESIGN
