Colfold ramp, gain 2, falling

* A 6 us ramp of 6.5 fold steps must give exactly 6 folds
.include $ROOT/ip/colfold_ota.spice
.include $ROOT/ip/colfold_cmfb.spice
.include $ROOT/ip/colfold_modulator.spice
.include $ROOT/ip/colfold_comparator.spice
.include $ROOT/ip/colfold_channel.spice

.param range8=0 ramp=-0.975
.include $ROOT/benches/ramp_common.spice
.end
