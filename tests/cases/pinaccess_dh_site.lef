VERSION 5.7 ;
SITE ubm_dh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END ubm_dh
END LIBRARY
