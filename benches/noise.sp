freshtrim output noise and dynamic range
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice

.include $ROOT/benches/noise_body.spice
.end
