freshtrim THD and gain over the input common mode
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice
.param vicm=0.9
.include $ROOT/benches/thd_drive.spice

.include $ROOT/benches/thd_cm_body.spice
.end
