freshtrim THD at 1.6 Vpp differential, 200 kHz
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice
.param vicm=0.9
.include $ROOT/benches/thd_drive.spice

.include $ROOT/benches/thd_body.spice
.end
