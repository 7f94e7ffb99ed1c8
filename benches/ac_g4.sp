freshtrim closed-loop bandwidth in gain 4
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice
.param g4_level=1

.include $ROOT/benches/ac_body.spice
.end
