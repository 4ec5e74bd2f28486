* bias source network: cgm_bias alone, straight onto the oscillator's nbias port
Xbias vaux 0 pd nbias_q pbias cgm_bias
