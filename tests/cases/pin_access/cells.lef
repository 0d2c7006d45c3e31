# Pin shapes for tests/test_pin_access.py, on the hvx track grid (x 0.48, y 0.42). Via1 0.19
# with V1.c 0.01 and endcap V1.c1 0.05: enclosure 0.29 x 0.21 (either way round).
MACRO t_pins
  SIZE 2.4 BY 4.2 ;
  PIN TWO
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 0.735 1.105 0.945 ;
    END
  END TWO
  PIN ONE
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 1.1 1.785 ;
    END
  END ONE
  PIN PAD
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 2.37 0.87 2.67 ;
    END
  END PAD
  PIN ELL
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 2.835 1.9 3.045 ;
        RECT 1.9 2.835 2.105 3.2 ;
    END
  END ELL
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.08 2.4 4.32 ;
    END
  END VDD
END t_pins
