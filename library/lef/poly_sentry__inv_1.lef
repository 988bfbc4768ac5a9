VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO poly_sentry__inv_1
  CLASS CORE ;
  FOREIGN poly_sentry__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.320 0.900 0.650 1.480 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.820 0.400 0.990 2.320 ;
    END
  END Y
  OBS
      LAYER li1 ;
        POLYGON 0.000 -0.085 1.380 -0.085 1.380 0.085 0.560 0.085 0.560 0.730 0.390 0.730 0.390 0.085 0.000 0.085 ;
        POLYGON 0.390 1.650 0.560 1.650 0.560 2.635 1.380 2.635 1.380 2.805 0.000 2.805 0.000 2.635 0.390 2.635 ;
  END
END poly_sentry__inv_1

END LIBRARY
