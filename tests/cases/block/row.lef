# row.lef : three row cells, a spacer and a block macro for the block tests
VERSION 5.8 ;
SITE test_site
  CLASS CORE ;
  SIZE 0.480 BY 4.620 ;
END test_site

MACRO test_inv
  CLASS CORE ;
  SIZE 1.440 BY 4.620 ;
END test_inv

MACRO test_nand
  CLASS CORE ;
  SIZE 2.400 BY 4.620 ;
END test_nand

MACRO test_tie
  CLASS CORE TIEHIGH ;
  SIZE 1.440 BY 4.620 ;
END test_tie

MACRO test_fill
  CLASS CORE SPACER ;
  SIZE 0.480 BY 4.620 ;
END test_fill

MACRO test_macro
  CLASS BLOCK ;
  SIZE 20.000 BY 20.000 ;
END test_macro
END LIBRARY
