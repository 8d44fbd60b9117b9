* input routing from integrator 2 and dac0
CWP inp vss 5f
CWN inn vss 5f
CWA xa vss 1f
CWB xb vss 1f
CWD d vss 3f
CWS vbp vss 2f
