# pinaccess_two_landings.lef cut off inside pin Y.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ubm_sh__pa_two_landings
  CLASS CORE ;
  FOREIGN ubm_sh__pa_two_landings ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.235 1.275 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
