# ------------------------------------------------------------------------------
# stacks.def: stripe instances under their stacks, passes the stack check
# ------------------------------------------------------------------------------
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN stacks ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 100800 98280 ) ;
ROW ROW_0 CoreSite 17280 18900 N DO 138 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 17280 22680 FS DO 138 BY 1 STEP 480 0 ;
VIAS 5 ;
    - via1_2_2200_440_1_5_410_410 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 125 5 50  + ROWCOL 1 5  ;
    - via2_3_2200_440_1_5_410_410 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 5  ;
    - via3_4_2200_440_1_5_410_410 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 220 220  + ENCLOSURE 50 5 5 50  + ROWCOL 1 5  ;
    - via4_5_2200_440_1_5_410_410 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 5  ;
    - via5_6_2200_440_1_2_840_840 + VIARULE viaTop1Array + CUTSIZE 420 420  + LAYERS Metal5 TopVia1 TopMetal1  + CUTSPACING 420 420  + ENCLOSURE 100 100 470 420  + ROWCOL 1 2  ;
END VIAS
COMPONENTS 4 ;
    - FILLER_0_0 sg13g2_fill_8 + SOURCE DIST + PLACED ( 17280 18900 ) N ;
    - stripe_vdd_sprat_fa_hyb_1 sprat_fa_hyb_1 + FIXED ( 65760 18900 ) N ;
    - stripe_vss_sprat_fa_hyb_1 sprat_fa_hyb_1 + FIXED ( 27840 18900 ) N ;
    - u_bit1 sprat_fa_hyb_1 + PLACED ( 46560 34020 ) N ;
END COMPONENTS
SPECIALNETS 2 ;
    - VDD ( PIN VDD ) ( stripe_vss_sprat_fa_hyb_1 VDD ) ( stripe_vdd_sprat_fa_hyb_1 VDD ) ( u_bit1 VDD ) + USE POWER
      + ROUTED TopMetal1 2200 + SHAPE STRIPE ( 68680 2400 ) ( 68680 95880 )
      NEW Metal5 620 + SHAPE DRCFILL ( 67715 22680 ) ( 69645 22680 )
      NEW Metal5 0 + SHAPE STRIPE ( 68680 22680 ) via5_6_2200_440_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 68680 22680 ) via4_5_2200_440_1_5_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 68680 22680 ) via3_4_2200_440_1_5_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 68680 22680 ) via2_3_2200_440_1_5_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 68680 22680 ) via1_2_2200_440_1_5_410_410
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 780 22680 ) ( 100020 22680 ) ;
    - VSS ( PIN VSS ) ( stripe_vss_sprat_fa_hyb_1 VSS ) ( stripe_vdd_sprat_fa_hyb_1 VSS ) ( u_bit1 VSS ) + USE GROUND
      + ROUTED TopMetal1 2200 + SHAPE STRIPE ( 30880 2400 ) ( 30880 95880 )
      NEW Metal5 0 + SHAPE STRIPE ( 30880 26460 ) via5_6_2200_440_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 30880 26460 ) via4_5_2200_440_1_5_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 30880 26460 ) via3_4_2200_440_1_5_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 30880 26460 ) via2_3_2200_440_1_5_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 30880 26460 ) via1_2_2200_440_1_5_410_410
      NEW Metal5 0 + SHAPE STRIPE ( 30880 18900 ) via5_6_2200_440_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 30880 18900 ) via4_5_2200_440_1_5_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 30880 18900 ) via3_4_2200_440_1_5_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 30880 18900 ) via2_3_2200_440_1_5_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 30880 18900 ) via1_2_2200_440_1_5_410_410
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 780 26460 ) ( 100020 26460 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 780 18900 ) ( 100020 18900 ) ;
END SPECIALNETS
END DESIGN
