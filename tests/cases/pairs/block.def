VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pairs_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 3 ;
    - and0 owddl_and2 + PLACED ( 1000 1000 ) N ;
    - or0 wddl_or2 + PLACED ( 6000 1000 ) N ;
    - nort0 dnor_x1 + PLACED ( 11000 1000 ) N ;
END COMPONENTS
PINS 1 ;
    - yt0 + NET yt0 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 0 ) ( 100 200 )
        + PLACED ( 12000 0 ) N ;
END PINS
NETS 3 ;
    - abt0 ( or0 AT ) ( and0 YT ) + USE SIGNAL
      + ROUTED Metal2 ( 2000 3000 ) ( * 5000 )
      NEW Metal3 ( 2000 5000 ) ( 8000 * )
      NEW Metal2 ( 8000 5000 ) ( * 4000 0 )
      NEW Metal2 ( 2000 5000 ) Via2_YX
      NEW Metal2 ( 8000 5000 ) Via2_YX
      NEW Metal1 ( 2000 3000 ) Via1_YY
      NEW Metal1 ( 8000 4000 ) Via1_YY
      NEW Metal2 ( 8000 4000 ) RECT ( -100 -300 100 0 ) ;
    - abf0 ( or0 AF ) ( and0 YF ) + USE SIGNAL
      + ROUTED Metal2 ( 2500 3000 ) ( * 3500 )
      NEW Metal2 ( 2500 3500 ) ( 7500 * )
      NEW Metal1 ( 2500 3000 ) Via1_YY
      NEW Metal1 ( 7500 3500 ) Via1_YY ;
    - yt0 ( PIN yt0 ) ( nort0 OUT ) + USE SIGNAL
      + ROUTED Metal2 ( 12000 0 0 ) ( * 2500 )
      NEW Metal1 ( 12000 2500 ) Via1_YY ;
END NETS
END DESIGN
