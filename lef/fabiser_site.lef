# ----------------------------------------------------------------------
# fabiser_site.lef   Placement site of the fabiser cells
# ----------------------------------------------------------------------

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE fabiser_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.36 ;
END fabiser_site

END LIBRARY
