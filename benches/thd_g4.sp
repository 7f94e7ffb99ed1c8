freshtrim THD at 1.6 Vpp differential, 200 kHz, gain 4
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice
.param vicm=0.9
.include $ROOT/benches/thd_drive.spice

* gain 4 on half the drive; Rin2 in parallel loses 2.5% in the source
.param g4_level=1 drive_peak=0.105

.include $ROOT/benches/thd_body.spice
.end
