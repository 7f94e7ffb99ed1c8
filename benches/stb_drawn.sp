freshtrim loop stability, Tian probes, ftr_amp extracted
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice

* the other cells as schematics, ftr_amp comes from its layout
.include $ROOT/spice/ftr_bias.spice
.include $ROOT/spice/ftr_sw.spice
.include $ROOT/spice/ftr_dac.spice
.include $ROOT/spice/ftr_latch.spice

.include $ROOT/benches/stb_body.spice
.end
