# Upduo cell LEF, generated from the layout by scripts/lef_views.py -- do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO upd_inv_1
  CLASS CORE ;
  FOREIGN upd_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE upduo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.785 0.775 2.465 ;
        RECT 0.525 2.465 0.855 2.635 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.575 1.005 1.105 ;
        RECT 0.835 1.105 1.235 1.275 ;
        RECT 1.065 1.275 1.235 2.805 ;
        RECT 0.835 2.805 1.235 2.975 ;
        RECT 0.835 2.975 1.005 3.655 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.380 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.040 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.375 0.085 0.545 1.245 ;
        RECT 0.375 2.985 0.545 3.995 ;
        RECT 0.000 3.995 1.380 4.165 ;
  END
END upd_inv_1

MACRO upd_tap_1
  CLASS CORE WELLTAP ;
  FOREIGN upd_tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE upduo_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
        RECT 0.145 0.085 0.315 1.355 ;
        RECT 0.145 2.725 0.315 3.995 ;
        RECT 0.000 3.995 0.460 4.165 ;
  END
END upd_tap_1

MACRO upd_wddl_and2_1
  CLASS CORE ;
  FOREIGN upd_wddl_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 4.080 ;
  SYMMETRY X Y ;
  SITE upduo_site ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.785 1.695 2.465 ;
        RECT 1.445 2.465 1.775 2.635 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.825 1.445 3.155 1.615 ;
        RECT 2.905 1.615 3.075 2.295 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.985 1.445 1.315 1.615 ;
        RECT 1.065 1.615 1.235 2.295 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.785 3.535 2.465 ;
        RECT 3.285 2.465 3.615 2.635 ;
    END
  END B_F
  PIN X_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.575 0.545 1.105 ;
        RECT 0.145 1.105 0.545 1.275 ;
        RECT 0.145 1.275 0.315 2.805 ;
        RECT 0.145 2.805 0.545 2.975 ;
        RECT 0.375 2.975 0.545 3.655 ;
    END
  END X_T
  PIN X_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.055 0.575 4.225 1.105 ;
        RECT 4.055 1.105 4.455 1.275 ;
        RECT 4.285 1.275 4.455 2.805 ;
        RECT 4.055 2.805 4.455 2.975 ;
        RECT 4.055 2.975 4.225 3.655 ;
    END
  END X_F
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 4.600 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 4.600 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 2.040 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
        RECT 0.835 0.085 1.005 1.245 ;
        RECT 2.675 0.085 2.845 1.245 ;
        RECT 3.595 0.085 3.765 1.245 ;
        RECT 1.755 0.575 1.925 1.275 ;
        RECT 3.135 0.575 3.305 1.275 ;
        RECT 3.745 1.445 4.075 1.615 ;
        RECT 0.525 2.465 0.855 2.635 ;
        RECT 1.295 2.805 1.465 3.655 ;
        RECT 2.675 2.805 2.845 3.655 ;
        RECT 0.835 2.985 1.005 3.995 ;
        RECT 1.755 2.985 1.925 3.995 ;
        RECT 3.595 2.985 3.765 3.995 ;
        RECT 0.000 3.995 4.600 4.165 ;
      LAYER met1 ;
        RECT 1.695 1.075 1.985 1.120 ;
        RECT 3.075 1.075 3.365 1.120 ;
        RECT 0.620 1.120 1.985 1.260 ;
        RECT 3.075 1.120 3.980 1.260 ;
        RECT 0.620 1.260 0.760 2.435 ;
        RECT 1.695 1.260 1.985 1.305 ;
        RECT 3.075 1.260 3.365 1.305 ;
        RECT 3.840 1.260 3.980 1.415 ;
        RECT 3.765 1.415 4.055 1.645 ;
        RECT 3.840 1.645 3.980 2.820 ;
        RECT 0.545 2.435 0.835 2.665 ;
        RECT 0.620 2.665 0.760 2.820 ;
        RECT 1.235 2.775 1.525 2.820 ;
        RECT 2.615 2.775 2.905 2.820 ;
        RECT 0.620 2.820 1.525 2.960 ;
        RECT 2.615 2.820 3.980 2.960 ;
        RECT 1.235 2.960 1.525 3.005 ;
        RECT 2.615 2.960 2.905 3.005 ;
  END
END upd_wddl_and2_1

END LIBRARY
