freshtrim loop stability over the load, ibias and the vcm source
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice

.include $ROOT/benches/stb_body.spice
.end
