# Test input for scripts/lef_pins.py: a macro with obstructions and no pins
VERSION 5.7 ;
MACRO ldo
  CLASS BLOCK ;
  FOREIGN ldo ;
  ORIGIN 0.000 0.000 ;
  SIZE 100.000 BY 50.000 ;
  OBS
      LAYER Metal1 ;
        RECT 0.000 0.000 100.000 50.000 ;
  END
END ldo
END LIBRARY
