* vco: VCO quantizer tuning curve: bias, gm stage, two rings, buffers, counters, sampler loads

.include $ROOT/benches/vco_common.inc

* PHASE SAMPLER LOADS
.include $ROOT/benches/vco_sampler_loads.inc

.end
