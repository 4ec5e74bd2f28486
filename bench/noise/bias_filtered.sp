* bias source network: cgm_bias, then the bias filter on its pbias; the oscillator on nbias_q
* bias_fast high in the transients, as the loop holds the bypass closed through the ring's release (the release's
* charge behind the filter's resistor would take tens of us to leave), low in the .noise runs, open as in lock
.include $ROOT/ana/bias_filter.sp
Xbias vaux 0 pd nbias pbias cgm_bias
Vfast fast_src 0 {bias_fast * vsupply}
Rfast fast_src fast 2k
Xfilter vaux 0 pd pbias fast nbias_q bias_filter
