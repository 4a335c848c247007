VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO scrl_nand2_1
  CLASS CORE ;
  FOREIGN scrl_nand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER li1 ;
        RECT 1.225 0.845 1.395 1.385 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.180000 ;
    PORT
      LAYER li1 ;
        RECT 0.595 0.845 0.765 1.385 ;
    END
  END B
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.054000 ;
    PORT
      LAYER met2 ;
        RECT 2.400 0.380 2.660 2.340 ;
    END
  END P
  PIN PHI
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.113400 ;
    PORT
      LAYER met2 ;
        RECT 0.560 0.380 0.820 2.340 ;
    END
  END PHI
  PIN PHI_B
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.093600 ;
    PORT
      LAYER met2 ;
        RECT 0.100 0.380 0.360 2.340 ;
    END
  END PHI_B
  PIN P_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER met2 ;
        RECT 1.940 0.380 2.200 2.340 ;
    END
  END P_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.202800 ;
    PORT
      LAYER li1 ;
        RECT 1.855 0.345 2.025 2.335 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 0.000 2.635 2.760 2.805 ;
        RECT 0.175 2.005 0.345 2.335 ;
        RECT 0.595 0.345 0.765 0.675 ;
        RECT 0.595 1.555 1.435 1.725 ;
        RECT 0.595 1.725 0.765 2.335 ;
        RECT 1.015 0.345 1.185 0.675 ;
        RECT 1.015 2.005 1.185 2.335 ;
        RECT 1.435 0.345 1.605 0.675 ;
        RECT 1.435 1.555 1.605 2.335 ;
        RECT 2.195 1.075 2.525 1.245 ;
        RECT 2.195 1.555 2.525 1.725 ;
      LAYER met1 ;
        RECT 0.070 0.395 0.825 0.670 ;
        RECT 0.115 1.415 0.970 1.645 ;
        RECT 0.145 1.645 0.375 2.315 ;
        RECT 0.530 2.040 1.245 2.300 ;
        RECT 0.970 0.380 1.230 0.700 ;
        RECT 0.970 1.370 1.230 1.690 ;
        RECT 1.230 1.415 1.245 1.645 ;
        RECT 1.390 0.380 1.650 0.700 ;
        RECT 1.390 1.480 1.650 1.800 ;
        RECT 1.910 1.510 2.505 1.770 ;
        RECT 2.215 1.000 2.660 1.320 ;
      LAYER met2 ;
        RECT 0.970 0.380 1.230 1.690 ;
        RECT 1.390 0.380 1.650 1.800 ;
  END
END scrl_nand2_1
END LIBRARY
