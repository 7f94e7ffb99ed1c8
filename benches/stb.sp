freshtrim loop stability, Tian probes
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice

.include $ROOT/benches/stb_body.spice
.end
