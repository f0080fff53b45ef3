* ---------------------------------------------------------------------------
* zap.sp    positive 2 kV HBM zap, PAD0 to VSS
* ---------------------------------------------------------------------------
.param vzap=2000 cdecap=100p
.include benches/zap.inc
.end
