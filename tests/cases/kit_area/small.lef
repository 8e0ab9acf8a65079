VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

SITE  CoreSite
    CLASS       CORE ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO sg13g2_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.85 0.4 1.2 3.2 ;
    END
  END Y
END sg13g2_inv_1

MACRO sg13g2_nand2_1
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END sg13g2_nand2_1

MACRO sg13g2_o21ai_1
  CLASS CORE ;
  SIZE 2.4 BY 3.78 ;
END sg13g2_o21ai_1

MACRO sg13g2_nosize_1
  CLASS CORE ;
  ORIGIN 0 0 ;
END sg13g2_nosize_1

END LIBRARY
