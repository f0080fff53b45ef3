* ---------------------------------------------------------------------------
* zap.sp    positive 2 kV HBM zap, PAD0 to VSS
* ---------------------------------------------------------------------------
* The largest step is 5 ns, because with 10 ns and no core decoupling the
* run stopped at 104 ns on a timestep too small in the hold block.
.param vzap=2000 cdecap=100p step_max=5n
.include benches/zap.inc
.end
