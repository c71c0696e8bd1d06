VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

SITE FixtureSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.620 ;
END FixtureSite

MACRO dotaper_good_hv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 4.620 ;
  SYMMETRY X Y ;
  SITE FixtureSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 1.500 0.400 1.800 ;
    END
  END A
END dotaper_good_hv_1

MACRO dotaper_noblock_hv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 4.620 ;
  SYMMETRY X Y ;
  SITE FixtureSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 1.500 0.400 1.800 ;
    END
  END A
END dotaper_noblock_hv_1

MACRO dotaper_ls_good_hv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 4.620 ;
  SYMMETRY X Y ;
  SITE FixtureSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 1.500 0.400 1.800 ;
    END
  END A
END dotaper_ls_good_hv_1

END LIBRARY
