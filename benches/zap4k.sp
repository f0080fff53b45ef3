* ---------------------------------------------------------------------------
* zap4k.sp    positive 4 kV HBM zap, PAD0 to VSS
* ---------------------------------------------------------------------------
* The 4 kV zap keeps 2 ns steps, because 5 ns moved its pad voltage at 50
* ns, where the hold window opens, by up to 73 mV.
.param vzap=4000 cdecap=100p step_max=2n
.include benches/zap.inc
.end
