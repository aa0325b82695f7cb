VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN gated_register ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2760 4080 ) ;
COMPONENTS 2 ;
    - tap rlg12t__tap_1 + PLACED ( 0 0 ) N ;
    - inverter rlg12t__inv_4 + PLACED ( 460 0 ) N ;
END COMPONENTS
END DESIGN
