# ----------------------------------------------------------------------------
# tiny_cells.lef : footprints for the study's LEF area reader
# ----------------------------------------------------------------------------
# The site and the inverter come before the latch, and the buffer has no SIZE,
# so that a reader which leaves its macro takes another footprint.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE shade33_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 4.620 ;
END shade33_site

MACRO tiny_inverter
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN tiny_inverter 0.000 0.000 ;
  SIZE 1.440 BY 4.620 ;
  SYMMETRY X Y ;
  SITE shade33_site ;
END tiny_inverter

MACRO tiny_buffer
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN tiny_buffer 0.000 0.000 ;
  SYMMETRY X Y ;
  SITE shade33_site ;
END tiny_buffer

MACRO tiny_latch
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN tiny_latch 0.000 0.000 ;
  SIZE 6.720 BY 4.620 ;
  SYMMETRY X Y ;
  SITE shade33_site ;
END tiny_latch

END LIBRARY
