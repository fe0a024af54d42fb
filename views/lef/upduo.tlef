# Upduo placement site, written from spec/template.spec by scripts/lef_views.py write-tech -- do not edit.
# Only the SITE: layers and vias are the kit's (its technology LEF, read at build time; the
# OpenROAD platform puts this SITE in place of the kit's, flow/platform/upduo/assemble.py).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE upduo_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END upduo_site

END LIBRARY
