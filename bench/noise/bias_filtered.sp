* bias source network: cgm_bias, then the bias filter, open (fast low) as in lock; the oscillator on nbias_q
.include $ROOT/ana/bias_filter.sp
Xbias vaux 0 pd nbias pbias cgm_bias
Vfast fast_src 0 0
Rfast fast_src fast 2k
Xfilter vaux 0 nbias fast nbias_q bias_filter
