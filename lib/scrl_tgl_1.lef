VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO scrl_tgl_1
  CLASS CORE ;
  FOREIGN scrl_tgl_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN AF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.202800 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.345 0.775 2.335 ;
    END
  END AF
  PIN AR
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.202800 ;
    PORT
      LAYER li1 ;
        RECT 1.445 0.345 1.615 2.335 ;
    END
  END AR
  PIN F
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.054000 ;
    PORT
      LAYER met2 ;
        RECT 0.100 0.380 0.360 2.340 ;
    END
  END F
  PIN F_B
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER met2 ;
        RECT 0.560 0.380 0.820 2.340 ;
    END
  END F_B
  PIN R
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.054000 ;
    PORT
      LAYER met2 ;
        RECT 1.940 0.380 2.200 2.340 ;
    END
  END R
  PIN R_B
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER met2 ;
        RECT 1.480 0.380 1.740 2.340 ;
    END
  END R_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.210600 ;
    PORT
      LAYER li1 ;
        RECT 1.025 0.345 1.195 2.335 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 0.105 1.075 0.435 1.245 ;
        RECT 0.265 1.475 0.435 1.805 ;
        RECT 1.785 1.075 2.115 1.245 ;
        RECT 1.785 1.475 1.955 1.805 ;
      LAYER met1 ;
        RECT 0.100 1.000 0.415 1.320 ;
        RECT 0.205 1.510 0.850 1.770 ;
        RECT 1.450 1.510 2.015 1.770 ;
        RECT 1.805 1.000 2.200 1.320 ;
  END
END scrl_tgl_1
END LIBRARY
