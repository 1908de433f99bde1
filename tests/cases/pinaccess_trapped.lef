# A has two landings inside a closed met1 ring under a met2 obstruction, so its net cannot
# leave the cell without a violation.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ubm_sh__pa_trapped
  CLASS CORE ;
  FOREIGN ubm_sh__pa_trapped ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.025 1.235 1.355 ;
        RECT 1.525 1.025 1.695 1.355 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
        RECT 0.000 2.635 3.680 2.805 ;
      LAYER met1 ;
        RECT 0.300 1.445 2.500 1.585 ;
        RECT 0.300 0.795 2.500 0.935 ;
        RECT 0.300 0.795 0.450 1.585 ;
        RECT 2.350 0.795 2.500 1.585 ;
      LAYER met2 ;
        RECT 0.200 0.500 2.700 1.900 ;
  END
END ubm_sh__pa_trapped

END LIBRARY
