freshtrim output common mode after a vcm step, gain 2
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice

.include $ROOT/benches/vcm_step_body.spice
.end
