freshtrim closed-loop bandwidth
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice

.include $ROOT/benches/ac_body.spice
.end
