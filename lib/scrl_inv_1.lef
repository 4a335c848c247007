VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO scrl_inv_1
  CLASS CORE ;
  FOREIGN scrl_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.845 0.345 1.835 ;
    END
  END A
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.054000 ;
    PORT
      LAYER met2 ;
        RECT 1.480 0.380 1.740 2.340 ;
    END
  END P
  PIN PHI
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.109200 ;
    PORT
      LAYER met2 ;
        RECT 0.100 0.380 0.360 2.340 ;
    END
  END PHI
  PIN PHI_B
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.093600 ;
    PORT
      LAYER met2 ;
        RECT 0.560 0.380 0.820 2.340 ;
    END
  END PHI_B
  PIN P_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER met2 ;
        RECT 1.020 0.380 1.280 2.340 ;
    END
  END P_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.030 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.202800 ;
    PORT
      LAYER li1 ;
        RECT 1.015 0.345 1.185 2.335 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
        RECT 0.000 2.635 1.840 2.805 ;
        RECT 0.175 0.345 0.345 0.675 ;
        RECT 0.175 2.005 0.345 2.335 ;
        RECT 0.595 0.345 0.765 2.335 ;
        RECT 1.355 1.075 1.685 1.245 ;
        RECT 1.355 1.555 1.685 1.725 ;
      LAYER met1 ;
        RECT 0.100 2.010 0.405 2.330 ;
        RECT 0.115 0.395 0.850 0.670 ;
        RECT 0.990 1.510 1.665 1.770 ;
        RECT 1.375 1.000 1.740 1.320 ;
  END
END scrl_inv_1
END LIBRARY
