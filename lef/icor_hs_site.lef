# icor_hs_site: written by icor.template site-lef from the template; make views commits it
VERSION 5.7 ;
SITE icor_hs_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.330 ;
END icor_hs_site
END LIBRARY
