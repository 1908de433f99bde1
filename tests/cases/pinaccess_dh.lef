# A ubm_dh cell: A in the lower half, Y in the upper half, each a li1 bar across two met1 tracks.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ubm_dh__pa_dh
  CLASS CORE ;
  FOREIGN ubm_dh__pa_dh ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ubm_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.775 1.275 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 4.165 2.155 4.675 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
        RECT 0.000 5.200 2.760 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 0.000 2.635 2.760 2.805 ;
        RECT 0.000 5.355 2.760 5.525 ;
  END
END ubm_dh__pa_dh

END LIBRARY
