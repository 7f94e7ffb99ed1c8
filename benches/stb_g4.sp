freshtrim loop stability in gain 4, Tian probes
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice
.param g4_level=1

.include $ROOT/benches/stb_body.spice
.end
