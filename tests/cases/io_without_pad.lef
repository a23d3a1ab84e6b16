VERSION 5.7 ;
MACRO sg13g2_Filler200
    CLASS PAD SPACER ;
    SIZE 1.000 BY 180.000 ;
END sg13g2_Filler200
END LIBRARY
