# met1 obstructions 0.14 um above and below a via pad on track 1.19 leave one landing per
# li1 square: A has one square, B two.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ubm_sh__pa_one_point
  CLASS CORE ;
  FOREIGN ubm_sh__pa_one_point ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.025 0.775 1.355 ;
    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.025 2.155 1.355 ;
        RECT 2.905 1.025 3.075 1.355 ;
    END
  END B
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
        RECT 0.400 1.445 3.300 1.585 ;
        RECT 0.400 0.795 3.300 0.935 ;
  END
END ubm_sh__pa_one_point

END LIBRARY
