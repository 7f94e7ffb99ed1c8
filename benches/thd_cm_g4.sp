freshtrim THD and gain over the input common mode, gain 4
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice
.param vicm=0.9
.include $ROOT/benches/thd_drive.spice

* gain 4 on half the drive, as thd_g4
.param g4_level=1 drive_peak=0.105

.include $ROOT/benches/thd_cm_body.spice
.end
