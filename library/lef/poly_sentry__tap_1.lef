VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO poly_sentry__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN poly_sentry__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.460 -0.085 0.460 0.085 0.315 0.085 0.315 0.840 0.145 0.840 0.145 0.085 0.000 0.085 ;
        POLYGON 0.145 1.755 0.315 1.755 0.315 2.635 0.460 2.635 0.460 2.805 0.000 2.805 0.000 2.635 0.145 2.635 ;
  END
END poly_sentry__tap_1

END LIBRARY
