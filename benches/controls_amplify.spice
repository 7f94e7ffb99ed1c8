* freshtrim controls held for amplify mode
.include $ROOT/benches/controls_code.spice

* gain select, gain 2 unless a deck sets g4_level=1 after this file
.param g4_level=0
Vg4 g4s 0 {g4_level*dvdd}
Rg4 g4s g4 200
