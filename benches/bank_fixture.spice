* ftr_bank supplies, references, ibias mirror and loads
.include $ROOT/benches/bank_sources.spice

* done pin's load
Cdone done dvss 20f
