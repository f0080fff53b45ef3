* ---------------------------------------------------------------------------
* zap4k.sp    positive 4 kV HBM zap, PAD0 to VSS
* ---------------------------------------------------------------------------
.param vzap=4000 cdecap=100p
.include benches/zap.inc
.end
